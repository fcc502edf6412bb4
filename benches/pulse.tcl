#!/usr/bin/env tclsh
# least wr pulse bench

set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root benches model_lib.tcl]
source [file join $project_root benches command_lib.tcl]
source [file join $project_root benches gen benches.tcl]
namespace import command::*
set command::name pulse
set flat 1

need_tools {ngspice}
set point [transistor_point]
dict with point {}
puts [format "least wr pulse at %s, %.2f V, %s C" $corner $vdd $temp]
command::kit_models $folder $pdk_root
set stdcell [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set includes [list $header $netlist $stdcell]
set ip [file join $project_root ip]

# the committed parameter set of this point
set name [model::set_name $corner $vdd $temp]
set path [file join $project_root model params $name.svh]
set text [read_text $path]
if {[catch {
    if {![model::same_point [model::set_point $text $path] [list $corner $vdd $temp]]} {
        error "$path is not for this point"
    }
    model::read_parameter_file $text $path
} values]} {
    fail $values
}
set figures [model::least_pulse_figures $values]
puts [format "parameter set %s: %.4f ns with the address set ahead, %.4f ns with the address moving with wr" \
    $name [dict get $figures ahead] [dict get $figures with]]
set targets [lmap {case from row data} $pulse_writes {dict get $figures $case}]

# Run the deck with source widths in ns and return the named figures
proc simulate {deck_name widths wanted} {
    global folder includes ip
    set deck [model::macro_read "[join [pulse_bench $widths] \n]\n" $includes $ip sram16x16]
    write_text [file join $folder $deck_name.sp] $deck
    set log [run_in $folder $deck_name.log ngspice -b $deck_name.sp]
    if {[catch {model::figures $log $wanted $deck_name.log} values]} {
        fail $values
    }
    return $values
}

# The pin pulses differ from their sources by the input buffers' delays,
# so a first run gives each source width its correction
set wanted {stored_errors errors written_errors other_errors}
set count [llength $targets]
for {set index 1} {$index <= $count} {incr index} { lappend wanted pin$index }
proc pins {values} {
    global count
    set pins {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend pins [expr {[dict get $values pin$index] * 1e9}]
    }
    return $pins
}
puts "simulating four writes on the whole macro, sources set to the targets"
flush stdout
set values [simulate first $targets $wanted]
set first [pins $values]
if {[catch {model::source_widths $targets $targets $first} widths]} {
    fail $widths
}
puts "pin pulses [join [lmap pin $first {format %.4f $pin}] {, }] ns"

puts "simulating them again with the sources corrected"
flush stdout
set values [simulate pulse $widths $wanted]
if {[dict get $values stored_errors] != 0} {
    fail "[dict get $values stored_errors] cells did not hold their stored bit at time zero"
}
set pins [pins $values]
foreach {case from row data} $pulse_writes target $targets pin $pins {
    puts [format "  %-5s word %2d, %s: %.4f ns at the pin, target %.4f ns" $case $row $data $pin $target]
}
# An edge that arrives with the address edges is placed to a few ps in the
# whole macro's transient, so each pin pulse is held to 1 % of its figure.
if {[catch {model::check_pins $targets $pins 0.01} message]} {
    fail $message
}
puts [format "ahead_ns = %.4f" [dict get $figures ahead]]
puts [format "with_ns = %.4f" [dict get $figures with]]
puts "written_errors = [expr {round([dict get $values written_errors])}]"
puts "other_errors = [expr {round([dict get $values other_errors])}]"
puts "errors = [expr {round([dict get $values errors])}]"
