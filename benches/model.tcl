#!/usr/bin/env tclsh
# timed model bench

set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root benches model_lib.tcl]
source [file join $project_root benches command_lib.tcl]
namespace import command::*
set command::name model

set mode [lindex $argv 0]
if {$argc != 1 || $mode ni {fit compare patterns}} {
    puts stderr "usage: model.tcl fit|compare|patterns"
    exit 2
}

# Run a program in the run folder with its output in a log
proc run {log args} {
    global folder
    return [run_in $folder $log {*}$args]
}

need_tools {ngspice iverilog vvp}
set point [transistor_point]
dict with point {}
set title [format "%s, %.2f V, %s C" $corner $vdd $temp]
puts "model $mode at $title"

# load the kit's models as signoff does
command::kit_models $folder $pdk_root
set stdcell [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set ip [file join $project_root ip]

# ---------------------------------------------------------------- fit
# the top level's strobe buffers, as the macro has them
set top_lines {}
foreach line [split [read_text [file join $ip sram16x16.spi]] \n] {
    if {[regexp {^(xsrd|xswr) } $line]} {
        lappend top_lines $line
    }
}
if {[llength $top_lines] != 2} {
    fail "ip/sram16x16.spi: expected xsrd and xswr, found [llength $top_lines] lines"
}

set subcircuits [netlist::subcircuits [read_text $netlist]]
if {![dict exists $subcircuits column]} {
    fail "$netlist: no subcircuit column"
}
set includes [list $header $netlist $stdcell [file join $ip sizes.spi] [file join $ip decoder.spi] [file join $ip wires.spi]]
if {[catch {model::slice_deck $includes $subcircuits $top_lines} slice]} {
    fail "slice deck: $slice"
}
write_text [file join $folder slice.sp] [dict get $slice text]
puts "simulating the slice: decoder, strobe buffers, write driver and one extracted column"
flush stdout
set log [run slice.log ngspice -b slice.sp]
set read_events [dict get $slice read_events]
set write_events [dict get $slice write_events]
if {[catch {
    # every crossing must be found, since a .meas on a failed one still prints
    set names [lsort -unique [concat [model::slice_names $read_events $write_events] \
        [model::meas_names [dict get $slice text]]]]
    set times [model::figures $log $names slice.log]
    model::fit $times $read_events $write_events
} fitted]} {
    fail $fitted
}
# least wr pulses, by bisection of the pulse width on a slice of two columns
proc search_run {widths} {
    global folder includes subcircuits top_lines searches
    incr searches
    set deck [model::pulse_deck $includes $subcircuits $top_lines $widths]
    write_text [file join $folder pulse$searches.sp] [dict get $deck text]
    set log [run pulse$searches.log ngspice -b pulse$searches.sp]
    set names [model::pulse_names [dict get $deck writes]]
    return [model::pulse_results [model::figures $log $names pulse$searches.log] [dict get $deck writes]]
}

proc search_report {case width pin written} {
    puts [format "  %-5s %.4f ns at the source, %.4f ns at the pin: %s" $case $width $pin \
        [expr {$written ? "writes" : "does not write"}]]
    flush stdout
}

puts "searching the least wr pulses, address set ahead and address with wr"
flush stdout
set searches 0
if {[catch {
    set found [model::least_pulses search_run [model::pulse_brackets $fitted] search_report]
    set fitted [dict merge $fitted [model::least_pulse_values $found]]
} message]} {
    fail $message
}
dict for {case result} $found {
    lassign $result pin width failing trials
    puts [format "  %-5s writes from %.4f ns at the pin, not at %.4f ns, after %d trials" $case $pin $failing $trials]
}

write_text [file join $folder params.svh] [model::parameter_file $fitted "$title" "benches/model.tcl"]
foreach {name meaning} $model::parameters {
    puts [format "  %-15s %7.4f ns  %s" $name [dict get $fitted $name] $meaning]
}
puts "wrote [file join $folder params.svh]"
flush stdout

# compile the model with the fitted parameters and a bench
proc simulate_model {bench top log} {
    global folder project_root
    run $top.compile.log iverilog -g2012 -o $top.vvp -s $top params.svh \
        [file join $project_root model sram16x16.sv] $bench
    return [run $log vvp -n $top.vvp]
}

switch $mode {
    fit {
        puts [format "read_rise_ns = %.4f" [model::read_access $fitted rise]]
        puts [format "read_fall_ns = %.4f" [model::read_access $fitted fall]]
        puts [format "write_ns = %.4f" [model::write_time $fitted]]
        puts [format "read_off_ns = %.4f" [dict get $fitted T_READ_OFF]]
        puts [format "wr_min_ns = %.4f" [dict get $fitted T_WR_MIN]]
        puts [format "wr_min_address_ns = %.4f" [dict get $fitted T_WR_MIN_ADDR]]
        puts [format "setup_ns = %.4f" [dict get $fitted T_SETUP]]
        puts [format "hold_ns = %.4f" [dict get $fitted T_HOLD]]
    }
    patterns {
        set output [simulate_model [file join $project_root benches patterns.sv] patterns patterns.log]
        puts $output
        if {[catch {model::figures $output {wrong_reads x_misses errors} patterns.log} counts]} {
            fail $counts
        }
    }
    compare {
        # committed parameter set of this point, where make model writes one
        set committed [file join $project_root model params [model::set_name $corner $vdd $temp].svh]
        set here [list $corner $vdd $temp]
        if {[file isfile $committed] && [model::same_point [model::set_point [read_text $committed] $committed] $here]} {
            if {[catch {model::read_parameter_file [read_text $committed] $committed} values]} {
                fail $values
            }
            puts [format "params_drift_ps = %.2f" [model::drift_ps [dict map {name value} $fitted {format %.4f $value}] $values]]
        } else {
            puts "no committed parameter set for this point"
        }

        # model on the read bench's stimulus
        set read_deck [read_text [file join $project_root benches read.sp]]
        if {[catch {model::read_case $read_deck} case]} {
            fail $case
        }
        write_text [file join $folder read_case.sv] [model::read_testbench $case]
        set output [simulate_model read_case.sv read_case read_case.log]
        if {[catch {model::event_access $output [dict get $case events]} model_events]} {
            fail "read_case.log: $model_events"
        }

        # transistors on the same stimulus
        set deck [model::macro_read $read_deck \
            [list $header $netlist $stdcell] $ip {column rowdec addr_buf strobe_rd strobe_wr write_drv}]
        write_text [file join $folder read.sp] $deck
        puts "simulating the whole macro's read"
        flush stdout
        set log [run read.log ngspice -b read.sp]
        set starts [lsearch -all -inline -regexp [model::meas_names $deck] {^t\d+(_a\d+)?$}]
        if {[catch {
            set values [model::figures $log $starts read.log]
            model::macro_access $values $case
        } macro]} {
            fail "read.log: $macro"
        }
        set macro_events {}
        set incomplete 0
        dict for {event result} $macro {
            lassign $result access missed
            dict set macro_events $event $access
            if {$missed > 0} {
                puts [format "  event %d: %d bits of the transistors did not read within the event, taken as %.4f ns, a lower bound" \
                    $event $missed $access]
                incr incomplete $missed
            }
        }

        foreach event [dict get $case events] {
            lassign $event index time action word
            if {![dict exists $macro_events $index]} { continue }
            puts [format "  event %d at %5.1f ns, %-7s word %2d: model %.4f ns, transistors %.4f ns" \
                $index $time $action $word [dict get $model_events $index] [dict get $macro_events $index]]
        }
        set model_kinds [model::access_by_kind [dict get $case events] $model_events]
        set macro_kinds [model::access_by_kind [dict get $case events] $macro_events]
        puts [format "strobe_access_ns = %.4f" [dict get $model_kinds strobe]]
        puts [format "macro_strobe_access_ns = %.4f" [dict get $macro_kinds strobe]]
        puts [format "address_access_ns = %.4f" [dict get $model_kinds address]]
        puts [format "macro_address_access_ns = %.4f" [dict get $macro_kinds address]]
        puts "incomplete_reads = $incomplete"
        puts [format "read_error_pct = %.3f" [model::error_pct $model_kinds $macro_kinds]]
    }
}
