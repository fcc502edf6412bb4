# Bench plots
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches plots.tcl]
set cases [file join $root tests cases plots]

proc case {args} {
    file join $::cases {*}$args
}

puts "reading cases in $cases"

proc scratch {name} {
    file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] plots_test_[pid]_$name
}

# values.csv

test curve-falling {a file written hot first gives the points in rising temperature} -body {
    plots::temperature_curve [case read_ss spec values.csv] read_access_full ns
} -result {ss 1.08 {{-40.0 1.3} {25.0 1.6} {105.0 1.9}}}

test curve-rising {a file written cold first gives the same order, and other rows are left out} -body {
    plots::temperature_curve [case read_ff spec values.csv] read_access_full ns
} -result {ff 1.32 {{-40.0 0.8} {25.0 0.9} {105.0 1.1}}}

test curve-two-vdd {a file with two supplies fails} -body {
    plots::temperature_curve [case access_two_vdd.csv] read_access_full ns
} -returnCodes error -match glob -result {*more than one corner or vdd}

test curve-unit {a figure in another unit fails} -body {
    plots::temperature_curve [case access_picoseconds.csv] read_access_full ns
} -returnCodes error -match glob -result {*read_access_full is in ps, expected ns}

# wrdata

test wings-columns {the wings are taken by vector name, whatever the column order} -body {
    plots::wings [case wings.data]
} -result {{0.0000000000e+00 9.4000000000e-01 1.0000000000e-02 9.5000000000e-01} {5.5000000000e-01 3.0000000000e-01 4.0000000000e-01 4.5000000000e-01} {9.5000000000e-01 2.0000000000e-02 9.3000000000e-01 0.0000000000e+00}}

test wrdata-garbled {a point that is not a number fails with its line} -body {
    plots::read_wrdata [case wings_garbled.data]
} -returnCodes error -match glob -result {*wings_garbled.data:3: v(ya) is not a number: nan}

test wrdata-short {a point with values missing fails} -body {
    plots::read_wrdata [case wings_short.data]
} -returnCodes error -match glob -result {*wings_short.data:3: expected 5 values, found 3}

test wings-no-column {a file without one of the four vectors fails} -body {
    plots::wings [case wings_no_yb.data]
} -returnCodes error -match glob -result {*no column v(yb)}

test wrdata-missing {a missing file fails} -body {
    plots::read_wrdata [case absent.data]
} -returnCodes error -match glob -result {*absent.data is missing}

# run logs and folders

test printed-value {the printed margin is read} -body {
    plots::printed [case snm.log] butterfly_snm_mv
} -result 3.9733314617e+02

test printed-failed {a failed margin fails} -body {
    plots::printed [case snm_failed.log] butterfly_snm_mv
} -returnCodes error -match glob -result {*butterfly_snm_mv is not a number: failed}

test printed-none {a log without the margin fails} -body {
    plots::printed [case snm_none.log] butterfly_snm_mv
} -returnCodes error -match glob -result {*expected one butterfly_snm_mv, found 0}

test place-title {the corner, vdd and temperature are read from the run's title line} -body {
    plots::run_place [case run_slow.sp]
} -result {ss 1.08 -40}

test place-untitled {a deck without the run title fails} -body {
    plots::run_place [case run_untitled.sp]
} -returnCodes error -match glob -result {*cannot read the corner from "hold butterfly"}

test span-orders {the least and greatest are found in either order} -body {
    list [plots::span {388.4 420.7 395.0}] [plots::span {420.7 395.0 388.4}]
} -result {{388.4 420.7} {388.4 420.7}}

test folders-order {sample 10 comes after sample 9} -body {
    lmap folder [plots::run_folders [case samples] butterfly] {file tail $folder}
} -result {tt_vdd_0.95_sample_1 tt_vdd_0.95_sample_2 tt_vdd_0.95_sample_9 tt_vdd_0.95_sample_10}

test folders-none {an output folder without runs of the bench fails} -body {
    plots::run_folders [case samples] read
} -returnCodes error -match glob -result {*no run of read}

# butterfly deck

# The deck's loops and control block around ideal halves with trip points
# trip_a and trip_b, run in a scratch folder; returns the printed margin and
# the middle row of butterfly.data, where both curves cross x = y.
proc run_butterfly {trip_a trip_b} {
    set channel [open [file join $::root benches butterfly.sp] r]
    set text [read $channel]
    close $channel
    set kept {}
    set control 0
    foreach line [split $text \n] {
        if {$line eq ".control"} {
            set control 1
        }
        if {$control || [regexp {^(\.param rt2|vs |eu |ex1 |ev1 |ey2 |ev2 )} $line]} {
            lappend kept $line
        }
        if {$line eq ".endc"} {
            set control 0
        }
    }
    if {[llength $kept] < 15} { error "butterfly.sp: loop and control lines not found ([llength $kept])" }
    set folder [scratch deck_${trip_a}_$trip_b]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list "butterfly deck test" ".param vdd=1.0" \
        "bha ya 0 v = 'vdd*0.5*(1 - tanh(400*(v(xa) - $trip_a)))'" \
        "bhb xb 0 v = 'vdd*0.5*(1 - tanh(400*(v(yb) - $trip_b)))'" \
        {*}$kept ".end"] \n]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > deck.log 2>@1} message]
    cd $here
    try {
        if {$status} { error "ngspice failed: $message" }
        set margin [format %.0f [plots::printed [file join $folder deck.log] butterfly_snm_mv]]
        set rows [plots::wings [file join $folder butterfly.data]]
        set middle [lmap value [lindex $rows [expr {[llength $rows] / 2}]] {format %.2f $value}]
    } finally {
        file delete -force $folder
    }
    list $margin $middle
}

test deck-upper-smaller {the smaller lobe is taken when it is the upper one, and half A crosses at its trip} -body {
    lassign [run_butterfly 0.3 0.5] margin middle
    list [expr {abs($margin - 300) <= 8}] $middle
} -result {1 {0.30 0.30 0.50 0.50}}

test deck-lower-smaller {the smaller lobe is taken when it is the lower one} -body {
    lassign [run_butterfly 0.5 0.3] margin middle
    list [expr {abs($margin - 300) <= 8}] $middle
} -result {1 {0.50 0.50 0.30 0.30}}

# whole plots

test butterfly-png {the butterfly is drawn with the samples' margin span} -body {
    set output [scratch butterfly.png]
    set printed [plots::butterfly $output [case nominal] [case samples] 4]
    set channel [open $output rb]
    set head [read $channel 8]
    close $channel
    file delete $output
    expr {$head eq "\x89PNG\r\n\x1a\n"}
} -result 1 -output {plots: read 5 runs
plots: wrote *
plots: hold SNM nominal 402.6 mV, samples 388.4 to 420.7 mV
} -match glob

test butterfly-count {fewer samples than asked fails} -body {
    plots::butterfly [scratch count.png] [case nominal] [case samples] 40
} -returnCodes error -match glob -result {*expected 40 samples, found 4}

test butterfly-places {samples run elsewhere than the nominal cell fail} -body {
    plots::butterfly [scratch places.png] [case hot] [case samples] 4
} -returnCodes error -match glob -result {*sample_1: not run at tt, 0.95 V, 105 C as the nominal cell}

test gnuplot-warning {a plot that gnuplot only warns about fails and leaves no PNG} -body {
    set output [scratch empty.png]
    set status [catch {plots::gnuplot "set terminal pngcairo size 100,100\nplot 'empty.dat' using 1:2" \
        {empty.dat ""} $output} message]
    list $status [string match {*no valid points*} $message] [file exists $output]
} -result {1 1 0}

test access-png {the access plot is drawn over both curves} -body {
    set output [scratch access.png]
    plots::access $output [list "Full speed" [list [case read_ss] [case read_ff]]]
    set size [file size $output]
    file delete $output
    expr {$size > 1000}
} -result 1 -output {*read access from 0.800 to 1.900 ns
} -match glob

test access-missing {a missing run folder fails and leaves no plot} -body {
    set output [scratch missing.png]
    set status [catch {plots::access $output [list "Full speed" [list [case read_ss] [case absent]]]} message]
    list $status [string match {*values.csv is missing} $message] [file exists $output]
} -result {1 1 0} -output {*absent/spec/values.csv
} -match glob

cleanupTests
