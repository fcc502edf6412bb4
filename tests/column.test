# column read bench measurements
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] lib ngspice.tcl]

# the .meas lines of the column bench, as it is run
set deck_path [file join [file dirname [info script]] .. benches column.sp]
set channel [open $deck_path]
set measures [lsearch -all -inline -regexp [split [read $channel] \n] {^\.meas}]
close $channel

# Ideal edges of 20 ps: rwl0 rises at 1 ns and rwl1 at 5 ns. bit_out_one rises
# one_ns after rwl0; bit_out_zero rises 0.3 ns after rwl0 and falls zero_ns
# after rwl1. Each source crosses 0.5 V halfway through its edge.
proc edges {one_ns zero_ns} {
    set rise_one [expr {1.0 + $one_ns}]
    set fall_zero [expr {5.0 + $zero_ns}]
    return [list \
        "vrwl0 rwl0 0 pwl(0 0 0.99n 0 1.01n 1)" \
        "vrwl1 rwl1 0 pwl(0 0 4.99n 0 5.01n 1)" \
        "vone bit_out_one 0 pwl(0 0 [expr {$rise_one - 0.01}]n 0 [expr {$rise_one + 0.01}]n 1)" \
        "vzero bit_out_zero 0 pwl(0 0 1.29n 0 1.31n 1 [expr {$fall_zero - 0.01}]n 1 [expr {$fall_zero + 0.01}]n 0)" \
        "rrwl0 rwl0 0 1k" "rrwl1 rwl1 0 1k" "rone bit_out_one 0 1k" "rzero bit_out_zero 0 1k"]
}

proc run_bench_measures {sources} {
    set deck [list "column measures" ".param vdd=1.0" {*}$sources {*}$::measures ".tran 5p 10n" ".end"]
    return [ngspice::measures [join $deck \n] {read_one_ns read_zero_ns delay_ns}]
}

proc rounded {found} {
    return [lmap name {read_one_ns read_zero_ns delay_ns} {format %.3f [dict get $found $name]}]
}

test measures-found {the bench holds its five measures} -body {
    llength $measures
} -result 5

test slow-one {a one slower than a zero sets the figure} -body {
    rounded [run_bench_measures [edges 0.8 0.35]]
} -result {0.800 0.350 0.800}

test slow-zero {a zero slower than a one sets the figure} -body {
    rounded [run_bench_measures [edges 0.35 0.8]]
} -result {0.350 0.800 0.800}

test zero-never-falls {bit_out_zero that rises but never falls is an error} -body {
    set sources [lreplace [edges 0.8 0.35] 3 3 "vzero bit_out_zero 0 pwl(0 0 1.29n 0 1.31n 1)"]
    run_bench_measures $sources
} -returnCodes error -match glob -result {*}

test one-falls {bit_out_one that falls instead of rising is an error} -body {
    set sources [lreplace [edges 0.8 0.35] 2 2 "vone bit_out_one 0 pwl(0 1 1.79n 1 1.81n 0)"]
    run_bench_measures $sources
} -returnCodes error -match glob -result {*}

test node-missing {a deck without bit_out_one is an error} -body {
    set sources [lsearch -all -inline -not -regexp [edges 0.8 0.35] {bit_out_one}]
    run_bench_measures $sources
} -returnCodes error -match glob -result {*}

cleanupTests
