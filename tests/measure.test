# bench measurement lines
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches gen measure.tcl]
source [file join [file dirname [info script]] lib ngspice.tcl]

# Run a deck of ideal sources and return its measures as a dict; a failed
# measure or an ngspice error raises an error.
proc run_measures {name body wanted} {
    set deck [list "$name" ".param vdd=1.0" {*}$body ".tran 10p 10n" ".end"]
    return [ngspice::measures [join $deck \n] $wanted]
}

# two outputs: b0 high from 1 ns to 5 ns, b1 at mid-rail from 3 ns
set outputs {
    "v0 b0 0 pwl(0 0 1n 0 1.05n 1 5n 1 5.05n 0)"
    "v1 b1 0 pwl(0 0 3n 0 3.05n 0.5)"
    "r0 b0 0 1k"
    "r1 b1 0 1k"
    "v2 steps 0 pwl(0 1 2n 1 2.05n 3 4n 3 4.05n 2)"
    "r2 steps 0 1k"
}

# value of the steps source at 1, 3 and 5 ns: 1, 3 and 2
array set step_time {1 1n 3 3n 2 5n}

# compare as numbers
proc near {value expected} {
    expr {abs($value - $expected) <= 1e-3 * max(abs($expected), 1e-12)}
}

test wrong-bits-none {every bit as expected} -body {
    set checks {{0.5 0 "both low"} {2.0 1 "b0 high"}}
    set lines [measure::wrong_bits errors $checks 2 "v(b%d)"]
    near [dict get [run_measures none [concat $outputs $lines] errors] errors] 0
} -result 1

test wrong-bits-count {a missing one, an extra one and a mid-rail level} -body {
    # at 2 ns b0 is 1 but 0 is expected; at 6 ns b0 is 0 but 1 is expected;
    # b1 at 0.5 is wrong for either value
    set checks {{2.0 0 "b0 extra"} {6.0 1 "b0 missing"} {7.0 2 "b1 mid"} {8.0 0 "b1 mid"}}
    set lines [measure::wrong_bits errors $checks 2 "v(b%d)"]
    near [dict get [run_measures count [concat $outputs $lines] errors] errors] 5
} -result 1

test worst-of-orders {largest value whatever its place} -body {
    set result {}
    foreach order {{1 3 2} {3 2 1} {2 1 3}} {
        set lines {}
        set names {}
        foreach value $order {
            lappend lines ".meas tran x[llength $names] find v(steps) at=$::step_time($value)"
            lappend names x[llength $names]
        }
        lappend lines {*}[measure::worst_of top $names]
        lappend result [near [dict get [run_measures worst [concat $outputs $lines] top_worst] top_worst] 3]
    }
    set result
} -result {1 1 1}

test latest-orders {latest of crossing times in either order} -body {
    set result {}
    foreach names {{ta tb} {tb ta}} {
        set lines [list [measure::crossing ta v(b0) vdd/2 rise 0.5] \
            [measure::crossing tb v(b0) vdd/2 fall 0.5] \
            ".meas tran late param='[measure::latest $names]'"]
        lappend result [near [dict get [run_measures latest [concat $outputs $lines] late] late] 5.025e-9]
    }
    set result
} -result {1 1}

test crossing-edges {rise and fall of one pulse, from a start time} -body {
    # b0 rises through 0.5 at 1.025 ns and falls through it at 5.025 ns
    set lines [list \
        [measure::crossing up v(b0) vdd/2 rise 0.5] \
        [measure::crossing down v(b0) vdd/2 fall 0.5] \
        [measure::crossing later v(b0) vdd/2 cross 2.0]]
    set found [run_measures edges [concat $outputs $lines] {up down later}]
    list [format %.3f [expr {[dict get $found up] * 1e9}]] \
        [format %.3f [expr {[dict get $found down] * 1e9}]] \
        [format %.3f [expr {[dict get $found later] * 1e9}]]
} -result {1.025 5.025 5.025}

test crossing-missing {no crossing is an error, not a zero} -body {
    set lines [list [measure::crossing never v(b1) 0.9*vdd rise 0.5]]
    run_measures missing [concat $outputs $lines] never
} -returnCodes error -match glob -result {*never*}

test node-missing {a node that the deck lacks is an error} -body {
    set lines [measure::wrong_bits errors {{2.0 1 "absent"}} 1 "v(nothere%d)"]
    run_measures absent [concat $outputs $lines] errors
} -returnCodes error -match glob -result {*}

cleanupTests
