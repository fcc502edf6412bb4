# bench measurement lines
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches gen measure.tcl]
source [file join [file dirname [info script]] lib ngspice.tcl]

# run ngspice on one thread
set env(OMP_NUM_THREADS) 1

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

test wrong-bits-own-node {a check with its own node reads that node, the others the shared one} -body {
    # at 2 ns b0 is 1 and b1 is 0; a check of 1 on its own node b0 holds, on b1 it misses
    set checks {{2.0 1 "b0 own" "v(b0)"} {2.0 1 "b1 shared"}}
    set lines [measure::wrong_bits errors $checks 1 "v(b1)"]
    set found [run_measures own [concat $outputs $lines] {e0 e1}]
    list [near [dict get $found e0] 0] [near [dict get $found e1] 1]
} -result {1 1}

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

# Every measure that some lines write. Ask for all of them, because ngspice
# evaluates a param over a failed measure to a number and prints it.
proc measure_names {lines} {
    set names {}
    foreach line $lines {
        if {[regexp {^\.meas tran (\S+)} $line -> name]} { lappend names [string tolower $name] }
    }
    return $names
}

# pwl points from idle to active and back, crossing mid-rail at open and close
# (ns) in the middle of a 20 ps ramp
proc ramps {idle active open close} {
    set points [list 0 $idle]
    foreach {time from to} [list $open $idle $active $close $active $idle] {
        lappend points [format %.3fn [expr {$time - 0.01}]] $from [format %.3fn [expr {$time + 0.01}]] $to
    }
    return [join $points]
}

# rwl and rwl_b of one row, each half with its own open and close times
proc row_sources {row rwl_open rwl_close rwl_b_open rwl_b_close} {
    list \
        "vrwl$row rwl$row 0 pwl([ramps 0 1 $rwl_open $rwl_close])" \
        "vrwlb$row rwl_b$row 0 pwl([ramps 1 0 $rwl_b_open $rwl_b_close])" \
        "rrwl$row rwl$row 0 1k" \
        "rrwlb$row rwl_b$row 0 1k"
}

# Overlap in ps of row 1 closing and row 2 opening. Each row is open from 1 ns
# to 4 ns except where the times given, {rwl rwl_b}, say otherwise, so an
# opening edge taken for a closing one changes the answer.
proc overlap_ps {old_close new_open} {
    lassign $old_close rwl rwl_b
    set sources [row_sources 1 1.0 $rwl 1.0 $rwl_b]
    lassign $new_open rwl rwl_b
    lappend sources {*}[row_sources 2 $rwl 4.0 $rwl_b 4.0]
    set lines [measure::overlap 0 {v(rwl1) v(rwl_b1)} {v(rwl2) v(rwl_b2)} 0.5]
    set found [run_measures overlap [concat $sources $lines] [measure_names $lines]]
    return [format %.1f [expr {[dict get $found ov0] * 1e12}]]
}

# A bit_out held at level from 1 ns to 5 ns, away from its rail by depth_mv
# from 3.0 ns to 3.2 ns, and at the other rail outside, so a lost window shows.
proc held_source {node level depth_mv} {
    set other [expr {1 - $level}]
    set dipped [expr {$level ? 1 - $depth_mv * 1e-3 : $depth_mv * 1e-3}]
    set points [list 0 $other 0.99n $other 1.01n $level 2.99n $level 3.01n $dipped \
        3.19n $dipped 3.21n $level 4.99n $level 5.01n $other]
    list "v$node $node 0 pwl([join $points])" "r$node $node 0 1k"
}

test overlap-known {old row closes 150 ps after the new one opens} -body {
    overlap_ps {2.15 2.15} {2.0 2.0}
} -result 150.0

test overlap-halves {the later closing half and the earlier opening half, in each order} -body {
    set result {}
    foreach old_close {{2.15 2.05} {2.05 2.15}} {
        foreach new_open {{2.0 2.1} {2.1 2.0}} {
            lappend result [overlap_ps $old_close $new_open]
        }
    }
    set result
} -result {150.0 150.0 150.0 150.0}

test overlap-break-before-make {a gap between the rows is no overlap, not a negative one} -body {
    list [overlap_ps {2.0 1.95} {2.2 2.3}] [overlap_ps {1.95 2.0} {2.3 2.2}]
} -result {0.0 0.0}

test dip-known {a held one and a held zero each 60 mV from the rail} -body {
    set sources [concat [held_source high 1 60] [held_source low 0 60]]
    set lines [concat [measure::dip high v(high) 1 2.0 4.0] [measure::dip low v(low) 0 2.0 4.0]]
    set found [run_measures dip [concat $sources $lines] [measure_names $lines]]
    list [format %.1f [expr {[dict get $found dhigh] * 1e3}]] [format %.1f [expr {[dict get $found dlow] * 1e3}]]
} -result {60.0 60.0}

test dip-unequal {unequal dips on a one and a zero, the worst in either order} -body {
    set result {}
    foreach {high_mv low_mv} {60 25 25 60} {
        foreach order {{high low} {low high}} {
            set sources [concat [held_source high 1 $high_mv] [held_source low 0 $low_mv]]
            set lines {}
            foreach tag $order {
                lappend lines {*}[measure::dip $tag v($tag) [expr {$tag eq "high"}] 2.0 4.0]
            }
            lappend lines {*}[measure::worst_of dip [lmap tag $order {string cat d $tag}]]
            set found [run_measures dip [concat $sources $lines] [measure_names $lines]]
            lappend result [lmap name {dhigh dlow dip_worst} {format %.0f [expr {[dict get $found $name] * 1e3}]}]
        }
    }
    set result
} -result {{60 25 60} {60 25 60} {25 60 60} {25 60 60}}

test overlap-node-missing {a row node that the deck lacks is an error} -body {
    set sources [row_sources 2 2.0 4.0 2.0 4.0]
    set lines [measure::overlap 0 {v(nothere) v(nothere_b)} {v(rwl2) v(rwl_b2)} 0.5]
    run_measures absent [concat $sources $lines] [measure_names $lines]
} -returnCodes error -match glob -result {measure c0_n missing*}

test dip-node-missing {a bit_out that the deck lacks is an error} -body {
    set lines [measure::dip high v(nothere) 1 2.0 4.0]
    run_measures absent [concat [held_source high 1 60] $lines] [measure_names $lines]
} -returnCodes error -match glob -result {measure mhigh missing*}

test overlap-garbled {a row given as one node is refused} -body {
    measure::overlap 0 v(rwl1) {v(rwl2) v(rwl_b2)} 0.5
} -returnCodes error -result {overlap 0: each row needs an rwl and an rwl_b node}

test dip-garbled {a held level other than 0 or 1, a time that is not a number and a reversed window are refused} -body {
    list [catch {measure::dip high v(high) 2 2.0 4.0} message] $message \
        [catch {measure::dip high v(high) 1 2.0 4.0ns} message] $message \
        [catch {measure::dip high v(high) 1 4.0 2.0} message] $message
} -result {1 {dip high: held level '2' is not 0 or 1} 1 {dip high: time '4.0ns' is not a number} 1 {dip high: window ends at 2.0 ns, not after its start at 4.0 ns}}

cleanupTests
