#!/usr/bin/env tclsh
# self-test through the stock flow

set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root benches flow_lib.tcl]
source [file join $project_root benches command_lib.tcl]
namespace import command::*
set command::name flow

set folder [environment SIGNOFF_DIR]
set flow_home [environment FLOW_HOME]
set pdk_root [environment PDK_ROOT]
set design [file join $project_root flow bist]
set sdc [file join $design constraint.sdc]
set work [file join $folder flow]
set results [file join $work results ihp-sg13g2 bist base]
set reports [file join $work reports ihp-sg13g2 bist base]
set logs [file join $work logs ihp-sg13g2 bist base]
set liberty [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set slow_lib [file join $liberty sg13g2_stdcell_slow_1p08V_125C.lib]
set fast_lib [file join $liberty sg13g2_stdcell_fast_1p32V_m40C.lib]
set stdcell [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# user pins into the macro, and the macro's data out to the user
set into_macro {}
for {set bit 0} {$bit < 4} {incr bit} {
    lappend into_macro "addr\[$bit\]" "mem_addr\[$bit\]"
}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend into_macro "bit_in\[$bit\]" "mem_bit_in\[$bit\]"
}
lappend into_macro wr mem_wr rd mem_rd
set out_of_macro {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend out_of_macro "mem_bit_out\[$bit\]" "bit_out\[$bit\]"
}

# run the flow

# Yosys's abc hangs under a long TMPDIR when TERM is unset.
set env(TMPDIR) /tmp
file delete -force $work
file mkdir $work
puts "flow: ORFS on ihp-sg13g2 in $work"
flush stdout
set start [clock milliseconds]
set channel [open [list | make -f [file join $flow_home Makefile] DESIGN_CONFIG=[file join $design config.mk] \
    WORK_HOME=$work 2>@1] r]
set log [open [file join $work flow.log] w]
while {[gets $channel line] >= 0} {
    puts $log $line
    if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
        puts "flow: $stage"
        flush stdout
    }
}
close $log
if {[catch {close $channel} message]} {
    fail "the flow failed ($message); see [file join $work flow.log]"
}
puts [format "flow: finished in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

# read the route and antenna reports

set drc_report [file join $reports 5_route_drc.rpt]
set route_log [file join $logs 5_2_route.log]
if {[catch {
    set violations [flow::route_violations [read_text $drc_report] $drc_report]
    set logged [flow::route_log_violations [read_text $route_log] $route_log]
    lassign [flow::antenna_violations [read_text $route_log] $route_log] antenna_nets antenna_pins
} problem]} {
    fail $problem
}
if {$violations != $logged} {
    fail "$drc_report lists $violations violations, the router's log $logged"
}
puts "route_violations = $violations"
puts "antenna_net_violations = $antenna_nets"
puts "antenna_pin_violations = $antenna_pins"

# time the routed design

# Run one openroad session on the routed design with one Liberty loaded and
# return what it printed
proc run_session {name lines} {
    global folder
    set script [file join $folder timing_$name.tcl]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    set log [file join $folder timing_$name.log]
    if {[catch {exec openroad -no_init -no_splash -exit -threads 1 $script >& $log} message]} {
        fail "openroad failed on $script ($message); see $log"
    }
    return [read_text $log]
}

# The lines of a session: design, constraints, then slack and the
# pass-through paths, each report after a marker line
proc session_lines {lib mode extra} {
    global results sdc into_macro out_of_macro
    set lines [list "read_liberty $lib" \
        "read_db [file join $results 6_final.odb]" \
        "read_spef [file join $results 6_final.spef]" \
        "set ::clock_tree_built 1" \
        "set ::bist_mode $mode" \
        "read_sdc $sdc"]
    lappend lines {*}$extra
    lappend lines "puts \"=== slack\"" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4"
    foreach {from to} [concat $into_macro $out_of_macro] {
        foreach side {max min} {
            lappend lines [list puts "=== $side $from $to"] \
                "report_checks -from \[get_ports {$from}\] -to \[get_ports {$to}\] -path_delay $side -unconstrained -digits 4"
        }
    }
    lappend lines {puts "=== cells"} \
        {foreach inst [[ord::get_db_block] getInsts] { dict incr used [[$inst getMaster] getName] }} \
        {dict for {name count} $used { puts "cell $name $count" }} \
        {set core [[ord::get_db_block] getCoreArea]} \
        {set unit [[ord::get_db_block] getDbUnitsPerMicron]} \
        {puts "core [expr {double([$core dx]) / $unit}] [expr {double([$core dy]) / $unit}]"}
    return $lines
}

# Worst slack and the pass-through paths of one session
proc session_figures {text name} {
    global into_macro out_of_macro
    if {[catch {
        set sections [flow::sections $text]
        set setup [flow::worst_slack [dict get $sections slack] max $name]
        set hold [flow::worst_slack [dict get $sections slack] min $name]
        foreach group {into_macro out_of_macro} {
            set paths {}
            set early {}
            set late {}
            foreach {from to} [set $group] {
                foreach side {max min} {
                    set key "$side $from $to"
                    if {![dict exists $sections $key]} {
                        error "$name: no report of the $side path $from to $to"
                    }
                    set path [flow::parse_path [dict get $sections $key] "$name, $key"]
                    if {[dict get $path start] ne $from || [dict get $path end] ne $to} {
                        error "$name: the $side path $from to $to reported [dict get $path start] to [dict get $path end]"
                    }
                    if {$side eq "max"} {
                        lappend paths $path
                        lappend late [dict get $path arrival]
                    } else {
                        lappend early [dict get $path arrival]
                    }
                }
            }
            dict set found $group [dict create paths $paths early $early late $late \
                delays [flow::pass_delays $early $late]]
        }
    } problem]} {
        fail $problem
    }
    return [dict create setup $setup hold $hold sections $sections {*}$found]
}

foreach corner {slow fast} {
    puts "timing: $corner corner alone, routed, with the flow's extracted parasitics"
    flush stdout
    set text [run_session $corner [session_lines [set ${corner}_lib] full {}]]
    set timing($corner) [session_figures $text $corner]
    puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $timing($corner) setup]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $timing($corner) hold]]
}

# sort the pass-through paths

foreach corner {slow fast} {
    foreach {group label} {into_macro "into the macro" out_of_macro "out of the macro"} {
        set early [dict get $timing($corner) $group early]
        set late [dict get $timing($corner) $group late]
        puts [format "pass-through %s at %s: late %.4f to %.4f ns, early %.4f to %.4f ns" $label $corner \
            [tcl::mathfunc::min {*}$late] [tcl::mathfunc::max {*}$late] \
            [tcl::mathfunc::min {*}$early] [tcl::mathfunc::max {*}$early]]
    }
    lassign [dict get $timing($corner) into_macro delays] least largest spread
    puts [format "pass_least_%s_ns = %.4f" $corner $least]
    puts [format "pass_largest_%s_ns = %.4f" $corner $largest]
    puts [format "pass_spread_%s_ns = %.4f" $corner $spread]
    lassign [dict get $timing($corner) out_of_macro delays] least largest spread
    puts [format "bit_out_least_%s_ns = %.4f" $corner $least]
    puts [format "bit_out_largest_%s_ns = %.4f" $corner $largest]
    puts [format "bit_out_spread_%s_ns = %.4f" $corner $spread]
}
if {[catch {flow::pass_cells [dict get $timing(slow) into_macro paths]} cells]} {
    fail $cells
}
dict for {chain count} [dict get $cells chains] {
    puts "pass-through into the macro: $chain on $count of 22 paths"
}
puts "pass-through port buffers: in [dict get $cells input_buffer], out [dict get $cells output_buffer]"
puts "pass_cell_kinds = [llength [dict get $cells kinds]]"
if {[catch {flow::pass_cells [dict get $timing(slow) out_of_macro paths]} cells]} {
    fail $cells
}
dict for {chain count} [dict get $cells chains] {
    puts "pass-through out of the macro: $chain on $count of 16 paths"
}

# count cells and core

if {[catch {
    set used [flow::cell_counts [dict get $timing(slow) sections cells]]
    lassign [flow::core_size [dict get $timing(slow) sections cells]] core_width core_height
} problem]} {
    fail $problem
}
set physical {}
set logic {}
set total 0
dict for {cell count} $used {
    if {[regexp {_(fill|decap|tap|antenna)} $cell]} {
        lappend physical $cell
    } else {
        lappend logic $cell
        incr total $count
    }
}
puts "physical cells left out: [join $physical {, }]"
puts "cells = $total"
puts [format "core_area_um2 = %.1f" [expr {$core_width * $core_height}]]

# measure the low-power derate

# Each cell type of the routed netlist is simulated at the Liberty's slow
# corner and at the low-power corner, from the kit's SPICE view.
set points [list slow {corner ss vdd 1.08 temp 125} low {corner ss vdd 0.95 temp -40}]
if {[catch {
    set cells [flow::liberty_cells [read_text $slow_lib] $slow_lib]
    set ports [flow::subcircuit_ports [read_text $stdcell]]
} problem]} {
    fail $problem
}
set jobs {}
set arcs {}
foreach cell [lsort $logic] {
    if {![dict exists $cells $cell]} {
        fail "$cell is not in $slow_lib"
    }
    if {[catch {flow::cell_arcs $cell [dict get $cells $cell]} cell_arcs]} {
        fail $cell_arcs
    }
    if {![llength $cell_arcs]} {
        puts "derate: $cell has no input that moves an output; left out"
        continue
    }
    dict set arcs $cell $cell_arcs
    dict for {point values} $points {
        set run [file join $folder derate ${cell}_$point]
        file mkdir $run
        command::kit_models $run $pdk_root
        if {[catch {flow::cell_deck $cell $cell_arcs $ports $values $stdcell} made]} {
            fail $made
        }
        lassign $made deck measures
        set channel [open [file join $run $cell.sp] w]
        puts $channel $deck
        close $channel
        lappend jobs [list $cell $point $run $measures]
    }
}
if {![llength $jobs]} {
    fail "no cell of the routed netlist has an arc to simulate"
}
puts "derate: [llength $jobs] decks for [dict size $arcs] cell types, two at a time"
flush stdout

# run the decks two at a time, each in its own folder
set pending $jobs
set running 0
set failures {}
proc start_job {} {
    global pending running
    if {![llength $pending]} {
        return
    }
    set job [lindex $pending 0]
    set pending [lrange $pending 1 end]
    lassign $job cell point run
    set here [pwd]
    cd $run
    set channel [open [list | ngspice -b $cell.sp 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list read_job $channel $job]
    incr running
}
proc read_job {channel job} {
    global running failures output finished
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    lassign $job cell point run
    set log [open [file join $run $cell.log] w]
    puts -nonewline $log $output($channel)
    close $log
    unset output($channel)
    if {[catch {close $channel} message]} {
        lappend failures "$cell at $point: $message"
    }
    puts "derate: $cell at $point done"
    flush stdout
    incr running -1
    start_job
    if {!$running} {
        set finished 1
    }
}
start_job
start_job
vwait finished
if {[llength $failures]} {
    fail "ngspice failed: [join $failures {; }]"
}

# delays of every arc and edge at both points, then their ratios
set delays {}
foreach job $jobs {
    lassign $job cell point run measures
    set log [file join $run $cell.log]
    if {[catch {flow::parse_measures [read_text $log] $measures $log} values]} {
        fail $values
    }
    set index 0
    foreach arc [dict get $arcs $cell] {
        incr index
        foreach edge {rise fall} {
            dict set delays $point [list [flow::arc_label $arc] $edge] [dict get $values m${index}_$edge]
        }
    }
}
if {[catch {flow::ratios [dict get $delays slow] [dict get $delays low]} compared]} {
    fail $compared
}
dict for {cell cell_arcs} $arcs {
    set own [dict filter [dict get $compared ratios] script {key ratio} {string match "$cell *" [lindex $key 0]}]
    set values [dict values $own]
    puts [format "derate: %s, %d delays, low over slow %.3f to %.3f" $cell [llength $values] \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
lassign [dict get $compared largest] largest_key largest
lassign [dict get $compared least] least_key least
puts [format "derate: largest %.4f on %s, output %s" $largest {*}$largest_key]
puts [format "derate: least %.4f on %s, output %s" $least {*}$least_key]
puts [format "low_derate_max = %.4f" $largest]
puts [format "low_derate_min = %.4f" $least]

# time the low-power mode

set late [expr {1.05 * $largest}]
set early [expr {0.95 * $least}]
puts [format "timing: low power, 10 ns clock, slow Liberty, cell derate %.4f late and %.4f early" $late $early]
flush stdout
set derates [list [format "set_timing_derate -cell_delay -late %.4f" $late] \
    [format "set_timing_derate -cell_delay -early %.4f" $early]]
set text [run_session low [session_lines $slow_lib low $derates]]
set timing(low) [session_figures $text low]
puts [format "setup_slack_low_ns = %.4f" [dict get $timing(low) setup]]
puts [format "hold_slack_low_ns = %.4f" [dict get $timing(low) hold]]
lassign [dict get $timing(low) into_macro delays] least largest spread
puts [format "pass_spread_low_ns = %.4f" $spread]
