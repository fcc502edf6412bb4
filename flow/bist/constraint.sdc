# sram16x16_bist constraints

# The self-test runs from a 5 ns clock at full speed and from a 10 ns clock
# in the low-power range; a session that sets bist_mode to low before
# reading this file gets the second. read_access is the macro's slowest
# read in each range, from its datasheets.
set clk_period 5.0
set read_access 2.21
if {[info exists ::bist_mode] && $::bist_mode eq "low"} {
    set clk_period 10.0
    set read_access 3.41
}
set setup_uncertainty 0.1
set port_budget [expr {0.2 * $clk_period}]
set strobe_budget [expr {0.14 * $clk_period}]
set pass_bound [expr {0.3 * $clk_period}]

# port groups, the macro's named from its own side
set user_inputs [get_ports {addr[*] bit_in[*] wr rd}]
set macro_inputs [get_ports {mem_addr[*] mem_bit_in[*] mem_wr mem_rd}]
set macro_outputs [get_ports {mem_bit_out[*]}]
set user_outputs [get_ports {bit_out[*]}]
set result_outputs [get_ports {done fail fail_addr[*] fail_bit[*]}]

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup $setup_uncertainty [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The user's side of the pass-through is asynchronous to clk. A virtual
# clock carries its ports, so that the combinational paths user pin to
# macro pin and macro to user pin have a bound of their own and never meet
# clk's port delays.
create_clock -name user -period $pass_bound
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks user]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the mean clock arrival at the registers once the
# tree is built, and from clk itself before.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# synchronous control and result ports
set_input_delay {*}$outside -max $port_budget [get_ports {test start rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {test start rst_n}]
set_output_delay {*}$outside -max $port_budget $result_outputs
set_output_delay {*}$outside -min 0.0 $result_outputs

# In test mode a read starts when mem_rd rises, one period after the
# address and data were set, and mem_bit_out is sampled one period later.
# The strobes must reach the macro within strobe_budget of their edge, and
# the read data returns the macro's read access after that. The output
# delay leaves out the clock uncertainty, which the sampling register's
# check counts once. The fastest response, 0.8 ns, is below the least
# read access and read-off time of the full-speed datasheet. Address and
# data need only settle within their period.
set macro_strobes [get_ports {mem_wr mem_rd}]
set macro_data [get_ports {mem_addr[*] mem_bit_in[*]}]
set_output_delay {*}$outside -max [expr {$clk_period - $strobe_budget - $setup_uncertainty}] $macro_strobes
set_output_delay {*}$outside -max 0.0 $macro_data
set_output_delay {*}$outside -min 0.0 $macro_inputs
set_input_delay {*}$outside -max [expr {$strobe_budget + $read_access}] $macro_outputs
set_input_delay {*}$outside -min 0.8 $macro_outputs

# pass-through paths, user side
set_input_delay 0.0 -clock user $user_inputs
set_input_delay 0.0 -clock user -add_delay $macro_outputs
set_output_delay 0.0 -clock user -add_delay $macro_inputs
set_output_delay 0.0 -clock user $user_outputs

# The pass-through paths have no hold requirement of their own, and hold
# repair must not buffer some of them and not others: the macro's 0 ns
# address setup to wr holds at the user's pins only while every path is
# the same cell.
set_false_path -hold -from [get_clocks user] -to [get_clocks user]

# test selects the muxes and changes only while the macro is idle, so its
# paths into the macro carry no timing.
set_false_path -from [get_ports test] -to $macro_inputs
