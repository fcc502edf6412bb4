# cell margin measurement of benches/margins.sp
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib ngspice.tcl]

# The measuring lines of the margins bench: its rotated-axis sources, the
# word-line source, the sweep and the measures, without the cell.
proc measuring_lines {} {
    set channel [open [file join $::root benches margins.sp] r]
    set text [read $channel]
    close $channel
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^(\.param rt2|vs |eu |ex1 |ev1 |ey2 |ev2 |ewwl |\.dc |\.meas )} $line]} {
            lappend kept $line
        }
    }
    if {[llength $kept] < 12} { error "margins.sp: measuring lines not found ([llength $kept])" }
    return $kept
}

# Ideal halves with trip points trip_a and trip_b, and a cell whose q falls
# when wwl passes flip; the answers follow from the geometry of the butterfly.
proc run_margins {trip_a trip_b flip} {
    set deck [list "margins measurement test" \
        ".param vdd=1.0" \
        "vsup vdd 0 {vdd}" \
        "bha ya 0 v = 'vdd*0.5*(1 - tanh(400*(v(xa) - $trip_a)))'" \
        "bhb xb 0 v = 'vdd*0.5*(1 - tanh(400*(v(yb) - $trip_b)))'" \
        ".subckt falling wwl" \
        "bq q 0 v = 'vdd*0.5*(1 - tanh(400*(v(wwl) - $flip)))'" \
        ".ends" \
        "xc wwl falling" \
        {*}[measuring_lines] \
        ".end"]
    set found [ngspice::measures [join $deck \n] {hold_snm_mv write_margin_mv}]
    return [list [format %.0f [dict get $found hold_snm_mv]] [format %.0f [dict get $found write_margin_mv]]]
}

# Square lobes: the upper one spans trip_a by 1 - trip_b, the lower one
# 1 - trip_a by trip_b, each less about 3 mV for the finite gain.
test symmetric {equal trip points at 0.4 give 400 mV} -body {
    lassign [run_margins 0.4 0.4 0.7] hold write
    list [expr {abs($hold - 400) <= 8}] $write
} -result {1 300}

test smaller-lobe-first {the smaller lobe is taken when it is the upper one} -body {
    lassign [run_margins 0.3 0.5 0.8] hold write
    list [expr {abs($hold - 300) <= 8}] $write
} -result {1 200}

test smaller-lobe-second {the smaller lobe is taken when it is the lower one} -body {
    lassign [run_margins 0.5 0.3 0.8] hold write
    list [expr {abs($hold - 300) <= 8}] $write
} -result {1 200}

test no-flip {a cell that never flips gives no write margin} -body {
    run_margins 0.4 0.4 1.5
} -returnCodes error -match glob -result {*write_margin_mv*}

cleanupTests
