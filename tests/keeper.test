# keeper bench measurements
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] lib ngspice.tcl]

# read the .meas lines and the .tran line of the keeper bench
set deck_path [file join [file dirname [info script]] .. benches keeper.sp]
set channel [open $deck_path]
set lines [split [read $channel] \n]
close $channel
set measures [lsearch -all -inline -regexp $lines {^\.meas}]
set transient [lsearch -inline -regexp $lines {^\.tran}]

set figures {rbl_max_mv trip_mv margin_mv read_one_ns read_off_ns read_zero_ns errors}

# Ideal waveforms at vdd = 1 V with 20 ps edges, timed as in the bench. rbl
# holds two bumps in the idle (first_mv at 200 ns, second_mv at 700 ns) and
# rises to vdd at the first read, which must stay out of rbl_max. The copy's
# tb falls through the ramp at 420 ns, so the trip point is 420 mV. bit_out
# rises 0.8 ns after rwl0, falls to 10 % 1.508 ns after rd and falls
# 0.55 ns after rwl1.
proc waveforms {first_mv second_mv} {
    set first [expr {$first_mv / 1000.0}]
    set second [expr {$second_mv / 1000.0}]
    return [list \
        "vrbl xcol.rbl 0 pwl(0 0 150n 0 200n $first 250n 0 650n 0 700n $second 750n 0 1000.6n 0 1000.8n 1)" \
        "vramp ramp 0 pwl(0 0 1000n 1)" \
        "vtb xtrip.tb 0 pwl(0 1 419.884n 1 420.084n 0)" \
        "vrd rd 0 pwl(0 0 999.99n 0 1000.01n 1 1007.99n 1 1008.01n 0 1027.99n 0 1028.01n 1 1043.99n 1 1044.01n 0)" \
        "vrwl0 rwl0 0 pwl(0 0 1000.49n 0 1000.51n 1 1008.29n 1 1008.31n 0 1028.49n 0 1028.51n 1 1036.29n 1 1036.31n 0)" \
        "vrwl1 rwl1 0 pwl(0 0 1036.04n 0 1036.06n 1 1044.29n 1 1044.31n 0)" \
        "vout bit_out 0 pwl(0 0 1001.29n 0 1001.31n 1 1009.49n 1 1009.51n 0 1029.49n 0 1029.51n 1 1036.59n 1 1036.61n 0)" \
        "rrbl xcol.rbl 0 1k" "rramp ramp 0 1k" "rtb xtrip.tb 0 1k" "rrd rd 0 1k" \
        "rrwl0 rwl0 0 1k" "rrwl1 rwl1 0 1k" "rout bit_out 0 1k"]
}

# replace the source of one net
proc with_source {sources net line} {
    set index [lsearch -regexp $sources "^v\\S* $net 0 "]
    return [lreplace $sources $index $index $line]
}

proc run_bench_measures {sources} {
    set deck [list "keeper measures" ".param vdd=1.0" {*}$sources {*}$::measures $::transient ".end"]
    return [ngspice::measures [join $deck \n] $::figures]
}

proc rounded {found} {
    return [lmap name $::figures {format %.2f [dict get $found $name]}]
}

test measures-found {the bench holds its measures and a transient} -body {
    list [llength $measures] [expr {$transient ne ""}]
} -result {17 1}

test late-bump {the larger bump late in the idle sets rbl_max} -body {
    rounded [run_bench_measures [waveforms 40 80]]
} -result {80.00 420.00 340.00 0.80 1.51 0.55 0.00}

test early-bump {the larger bump early in the idle sets rbl_max} -body {
    rounded [run_bench_measures [waveforms 80 40]]
} -result {80.00 420.00 340.00 0.80 1.51 0.55 0.00}

test bump-before-read {a bump just before the read is inside the idle} -body {
    set sources [with_source [waveforms 40 80] xcol.rbl \
        "vrbl xcol.rbl 0 pwl(0 0 650n 0 700n 0.08 750n 0 998n 0 999n 0.3 999.5n 0)"]
    format %.2f [dict get [run_bench_measures $sources] rbl_max_mv]
} -result {300.00}

test wrong-zero {bit_out high again during the zero read counts one error} -body {
    set sources [with_source [waveforms 40 80] bit_out \
        "vout bit_out 0 pwl(0 0 1001.29n 0 1001.31n 1 1009.49n 1 1009.51n 0 1029.49n 0 1029.51n 1 1036.59n 1 1036.61n 0 1039.99n 0 1040.01n 1 1045.99n 1 1046.01n 0)"]
    format %.0f [dict get [run_bench_measures $sources] errors]
} -result {1}

test no-read-off {bit_out that stays high after rd falls is an error} -body {
    set sources [with_source [waveforms 40 80] bit_out \
        "vout bit_out 0 pwl(0 0 1001.29n 0 1001.31n 1)"]
    run_bench_measures $sources
} -returnCodes error -match glob -result {*}

test never-trips {a copy whose tb never crosses the ramp is an error} -body {
    set sources [with_source [waveforms 40 80] xtrip.tb "vtb xtrip.tb 0 1"]
    run_bench_measures $sources
} -returnCodes error -match glob -result {*}

test rbl-missing {a deck without the column's rbl is an error} -body {
    set sources [lsearch -all -inline -not -regexp [waveforms 40 80] {xcol\.rbl}]
    run_bench_measures $sources
} -returnCodes error -match glob -result {*}

cleanupTests
