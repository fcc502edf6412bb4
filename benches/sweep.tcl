#!/usr/bin/env tclsh
# wwl driver size sweep

set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root benches sweep_lib.tcl]
source [file join $project_root benches command_lib.tcl]
source [file join $project_root lib netlist.tcl]
namespace import command::*
set command::name sweep

# sweep points around the logical-effort size, 0.5x to 2x
set scales {0.5 0.63 0.794 1.0 1.26 1.587 2.0}
set le_index 3

# the word line of one row crosses 16 columns
set cells 16

# Read every ".param name=value" pair of the sizes file
proc read_sizes {path} {
    set sizes {}
    foreach line [split [read_text $path] \n] {
        if {![string match .param* $line]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {([a-z_]+)=([0-9.]+u)} $line] {
            dict set sizes $name $value
        }
    }
    foreach name {dec_wwl_wn dec_wwl_wp} {
        if {![dict exists $sizes $name]} {
            fail "$path has no $name"
        }
    }
    return $sizes
}

set folder [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set pdk_root [environment PDK_ROOT]
set sizes [read_sizes [file join $project_root ip sizes.spi]]
set le_wn [expr {[string trimright [dict get $sizes dec_wwl_wn] u]}]
set le_wp [expr {[string trimright [dict get $sizes dec_wwl_wp] u]}]
puts "logical-effort wwl driver: wn $le_wn um, wp $le_wp um, at $env(SIGNOFF_CORNER)"

# load the kit's models as signoff does
command::kit_models $folder $pdk_root

# The drawn row's load on wwl: the gates and wire of 16 extracted columns,
# the wire inside the extracted rowdec and the top level's gap wire. The
# driver itself is the schematic rowdec, whose widths the sweep scales, so it
# is renamed beside the extraction.
set subcircuits [netlist::subcircuits [read_text $netlist]]
foreach cell {column rowdec} {
    if {![dict exists $subcircuits $cell]} {
        fail "$netlist has no extracted $cell"
    }
}
set wires [netlist::subcircuits [read_text [file join $project_root ip wires.spi]]]
set load [netlist::port_load $subcircuits column wwl0 wwl $cells col]
set wire_ff [expr {([netlist::net_capacitance $subcircuits rowdec wwl]
    + [netlist::net_capacitance $wires row_wires wwl]) * 1e15}]
lappend load [format "cdriver wwl 0 %.4ff" $wire_ff]
set schematic [string map {".subckt rowdec " ".subckt rowdec_swept " ".ends rowdec" ".ends rowdec_swept"} \
    [read_text [file join $project_root ip rowdec.spi]]]
puts [format "wwl load: 16 extracted columns and %.2f fF of rowdec and gap wire" $wire_ff]

proc write_deck {path wn wp} {
    global header pdk_root sizes load schematic
    set lines [list "* wwl driver sweep, wn $wn um" \
        ".include $header" \
        ".include [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]" \
        $schematic]

    # sizes, with the swept pair replaced
    dict for {name value} $sizes {
        if {$name ni {dec_wwl_wn dec_wwl_wp}} {
            lappend lines ".param $name=$value"
        }
    }
    lappend lines [format ".param dec_wwl_wn=%.4fu dec_wwl_wp=%.4fu" $wn $wp]

    # supply and wr_i through the kit's buffer, row selected
    lappend lines "vdd vdd 0 {vdd}" \
        "vwr wr_src 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)" \
        "xwr_buf wr_i wr_src vdd 0 sg13g2_buf_2" \
        "xdec vdd vdd vdd vdd wr_i 0 vdd wwl rwl rwl_b vdd 0 rowdec_swept"
    lappend lines {*}[string map {" vss " " 0 "} $load]

    # both edges at 50 %
    lappend lines ".tran 10p 7n" \
        ".meas tran t_rise trig v(wr_i) val='vdd/2' rise=1 targ v(wwl) val='vdd/2' rise=1" \
        ".meas tran t_fall trig v(wr_i) val='vdd/2' fall=1 targ v(wwl) val='vdd/2' fall=1" \
        ".meas tran delay_ps param='(t_rise + t_fall) / 2 * 1e12'" \
        ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run one deck and return its delay in ps; any failure stops the bench
proc run_deck {name} {
    global folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    if {$status} {
        fail "ngspice failed on $name.sp ($message); see [file join $folder $name.log]"
    }
    set log [file join $folder $name.log]
    if {[catch {sweep::parse_delay [read_text $log] $log} delay]} {
        fail $delay
    }
    return $delay
}

# sweep
set delays {}
foreach scale $scales {
    set name [format "wwl_%03d" [expr {round($scale * 100)}]]
    write_deck [file join $folder $name.sp] [expr {$le_wn * $scale}] [expr {$le_wp * $scale}]
    set delay [run_deck $name]
    lappend delays $delay
    puts [format "size %.2fx: wn %.3f um, wr_i to wwl %.1f ps" $scale [expr {$le_wn * $scale}] $delay]
    flush stdout
}

# ratio to the least delay, from a sweep that moves the delay
if {[catch {sweep::check_spread $delays} problem]} {
    fail $problem
}
set least [tcl::mathfunc::min {*}$delays]
set best [lsearch -exact $delays $least]
puts [format "least delay %.1f ps at %.2fx" $least [lindex $scales $best]]
puts [format "wwl_delay_ratio = %.4f" [sweep::ratio $delays $le_index]]
