# wwl sweep measurement
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches sweep_lib.tcl]

test ratio-double {twice the least delay gives 2} -body {
    sweep::ratio {200.0 100.0 150.0} 0
} -result 2.0

test ratio-orders {the least delay is found wherever it lies} -body {
    list [sweep::ratio {120.0 100.0 110.0} 2] [sweep::ratio {100.0 120.0 110.0} 2] \
        [sweep::ratio {110.0 120.0 100.0} 0]
} -result {1.1 1.1 1.1}

test ratio-at-optimum {the logical-effort point at the optimum gives 1} -body {
    sweep::ratio {143.4 135.4 131.8 131.8 136.1} 3
} -result 1.0

test ratio-index {an index outside the sweep fails} -body {
    sweep::ratio {100.0 110.0} 2
} -returnCodes error -result {no delay at index 2 of 2}

test parse-value {one delay line is read} -body {
    sweep::parse_delay "t_rise = 1.2e-10\ndelay_ps            =  1.32100e+02\n" log
} -result 132.1

test parse-missing {a log without a delay fails} -body {
    sweep::parse_delay "t_rise = 1.2e-10\n" log
} -returnCodes error -result {log: expected one delay_ps, found 0}

test parse-failed {a failed measure fails} -body {
    sweep::parse_delay "delay_ps            =   failed\n" log
} -returnCodes error -match glob -result {*not a positive number*}

test parse-negative {a negative delay fails} -body {
    sweep::parse_delay "delay_ps = -5.0\n" log
} -returnCodes error -match glob -result {*not a positive number*}

test parse-twice {two delay lines fail} -body {
    sweep::parse_delay "delay_ps = 5.0\ndelay_ps = 6.0\n" log
} -returnCodes error -result {log: expected one delay_ps, found 2}

test spread-flat {delays within 1 % at both ends of the sweep fail} -body {
    sweep::check_spread {131.8 131.9 131.8 131.8 131.8 131.8 132.9}
} -returnCodes error -result {the smallest and largest sizes give 131.8 and 132.9 ps, within 1 %: the sweep does not reach the driver}

test spread-moving {a sweep whose ends differ by more than 1 % passes, either way round} -body {
    list [sweep::check_spread {150.0 131.8 148.0}] [sweep::check_spread {148.0 131.8 150.0}]
} -result {{} {}}

test spread-short {a sweep of one size fails} -body {
    sweep::check_spread {131.8}
} -returnCodes error -result {a sweep needs two sizes or more}

cleanupTests
