# sram16x16 write strobe buffer layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# the drawn devices: name here, netlist, device there
read_sizes {
    wr_n_n strobe_wr.spi xwr_n_n  wr_n_p strobe_wr.spi xwr_n_p
    wr_i_n strobe_wr.spi xwr_i_n  wr_i_p strobe_wr.spi xwr_i_p
}

start_layout strobe_wr {swr_*.mag}

set prefix swr_
set n_band 0.75
set p_band 0.69
source [file join $root layout buffer.tcl]

# fold the devices
fold wr_n_n nmos $w(wr_n_n) $n_band
fold wr_n_p pmos $w(wr_n_p) $p_band
fold wr_i_n nmos $w(wr_i_n) $n_band
fold wr_i_p pmos $w(wr_i_p) $p_band
set n_top [expr {$n_bot + max($wf(wr_n_n), $wf(wr_i_n))}]
set p_bot [expr {$n_top + $gap}]
set y_g [expr {$n_top + $gap / 2}]
if {$p_bot + max($wf(wr_n_p), $wf(wr_i_p)) > $p_lim + 1e-6} {
    error "strobe_wr: the p band does not fit the row"
}

load strobe_wr

# place the wr_n stage, then the wr_i stage one contact pitch on
set x_in 0.49
set x_n [expr {$x_in + 0.11}]
set x_n_end [inverter $x_n wr_n_n wr_n_p]
set x_i [expr {$x_n_end + 0.51}]
inverter $x_i wr_i_n wr_i_p

# run the wr_n bus on to the wr_i stage's input
rect m1 [expr {$x_n + $pitch(wr_n_n) - 0.08}] [expr {$y_g - 0.1}] [expr {$x_i + 0.22}] [expr {$y_g + 0.1}]

# find the column where wr_i turns up, past the last PMOS contact
set x_out [expr {$x_i + $nf(wr_i_p) * $pitch(wr_i_p) + 0.39}]
set cell_w [expr {0.6 * ceil(max($x_out + 0.38, $x_i + $nf(wr_i_n) * $pitch(wr_i_n) + 0.43) / 0.6 - 1e-6)}]

# supplies and ties
supplies $cell_w

# bring wr down from its Metal3 pin to the first gate bar
input_pin $x_in
stack $x_in $y_g

# turn wr_i up to its track
rect m1 [expr {$x_i + $pitch(wr_i_n) - 0.08}] [expr {$y_g - 0.1}] [expr {$x_out + 0.08}] [expr {$y_g + 0.1}]
rect m1 [expr {$x_out - 0.08}] [expr {$y_g - 0.1}] [expr {$x_out + 0.08}] 2.25
rect m1 [expr {$x_out - 0.08}] 2.05 $cell_w 2.25

# label the ports
tag wr m3 0.1 1.25
tag wr_i m1 [expr {$cell_w - 0.1}] 2.15
tag vss m1 [expr {$cell_w / 2}] 0
tag vdd m1 [expr {$cell_w / 2}] $row_h

finish_layout strobe_wr
quit -noprompt
