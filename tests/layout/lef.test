# Supply pin uses of a written LEF
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. lib layout.tcl]

# Run the check on a LEF case; return its exit status and output lines.
proc check_lef {name} {
    lassign [run_script supply_pins.tcl [file join $::layout_root tests cases layout $name.lef]] status output
    list $status {*}[split $output \n]
}

test supplies-met {vdd USE POWER and vss USE GROUND pass} -body {
    check_lef supplies
} -result {0 {vdd: USE POWER} {vss: USE GROUND}}

test vss-no-use {a vss pin with no USE fails} -body {
    check_lef vss_no_use
} -result {1 {vdd: USE POWER} {vss: no USE, wants USE GROUND}}

test uses-swapped {vdd USE GROUND and vss USE POWER both fail} -body {
    check_lef swapped_uses
} -result {1 {vdd: USE GROUND, wants USE POWER} {vss: USE POWER, wants USE GROUND}}

test no-vss {a missing vss pin fails} -body {
    check_lef no_vss
} -result {1 {vdd: USE POWER} {vss: no PIN, wants USE GROUND}}

test truncated {a LEF cut off inside a pin cannot be read} -body {
    check_lef truncated
} -result {2 {supply_pins: PIN vss has no END}}

test unparsed-use {a USE without its semicolon cannot be read} -body {
    check_lef unparsed_use
} -result {2 {supply_pins: line 26: unparsed USE:     USE POWER}}

test missing-file {a missing LEF cannot be read} -body {
    check_lef no_such_case
} -result {2 *no such file*} -match glob

cleanup_layout
cleanupTests
