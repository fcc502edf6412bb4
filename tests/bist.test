# self-test bench results
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_lib.tcl]
source [file join $root benches bist_lib.tcl]
set cases [file join $root tests cases bist]
puts "reading cases in $cases"

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc march {name} {
    return [bist::march_result [read_case $name] $name]
}

# ---------------------------------------------------------------- parameter sets
set sets [bist::parameter_sets [file join $cases params]]

test read-access-strobe {the strobe path and the rising bit set the access} -body {
    format %.4f [bist::read_access [dict get $sets strobe_late]]
} -result 3.3000

test read-access-fall {a falling bit slower than the rising one sets the access} -body {
    format %.4f [bist::read_access [dict get $sets fall_late]]
} -result 3.4000

test slowest-committed {of the three sets the one with the slow falling bit is taken} -body {
    lassign [bist::slowest_set $sets] name access
    list $name [format %.4f $access]
} -result {fall_late 3.4000}

# The names sort the slow set first in one case and last in the other.
test slowest-first {the slower set is taken when it sorts first} -body {
    lindex [bist::slowest_set [dict create a [dict get $sets fall_late] b [dict get $sets strobe_late]]] 0
} -result a

test slowest-last {the slower set is taken when it sorts last} -body {
    lindex [bist::slowest_set [dict create a [dict get $sets strobe_late] b [dict get $sets fall_late]]] 0
} -result b

test slowest-none {no parameter set fails} -body {
    bist::slowest_set {}
} -returnCodes error -result {no parameter sets}

test sets-empty {a folder without sets fails} -body {
    bist::parameter_sets [file join $cases garbled nothing]
} -returnCodes error -match glob -result {*nothing: no parameter sets}

test sets-garbled {a set with a garbled value fails} -body {
    bist::parameter_sets [file join $cases garbled]
} -returnCodes error -match glob -result {*fast.svh: garbled line: `define SRAM16X16_T_RBL_FALL 0.4O}

# ---------------------------------------------------------------- march summary
test march-clean {a clean run's summary is read field by field} -body {
    march march_clean.log
} -result {done 1 fail 0 fail_addr 0 fail_bit 0 cycles 1120 operations 320 samples 160 sample_errors 0 sequence_errors 0}

test march-found {a fault's first address and bit are kept apart} -body {
    dict filter [march march_found.log] key fail*
} -result {fail 1 fail_addr 9 fail_bit 4}

test march-found-samples {the wrong samples of a fault run are counted} -body {
    dict get [march march_found.log] sample_errors
} -result 6

test march-order {fields are read by name, not by place} -body {
    dict get [march march_timeout.log] sample_errors
} -result 160

test march-unknown {x and z on the result pins are kept as x} -body {
    dict filter [march march_unknown.log] key fail*
} -result {fail x fail_addr x fail_bit x}

test march-none {output without a summary fails} -body {
    march march_none.log
} -returnCodes error -result {march_none.log: expected one march summary, found 0}

test march-twice {two summaries fail} -body {
    march march_twice.log
} -returnCodes error -result {march_twice.log: expected one march summary, found 2}

test march-garbled {a count that is not a number fails} -body {
    march march_garbled.log
} -returnCodes error -result {march_garbled.log: cycles is not a count: 11x0}

test march-cycles-unknown {x is a count only on the result pins} -body {
    march march_cycles_x.log
} -returnCodes error -result {march_cycles_x.log: cycles is not a count: x}

test march-short {a summary without a field fails} -body {
    march march_short.log
} -returnCodes error -result {march_short.log: no sequence_errors in the summary}

# ---------------------------------------------------------------- verdicts
proc result {done fail address bit} {
    return [dict create done $done fail $fail fail_addr $address fail_bit $bit]
}

test judge-clean {a clean run that passes is right} -body {
    bist::judge pass [result 1 0 0 0]
} -result {right passed}

test judge-clean-fails {a clean run that fails is wrong} -body {
    lindex [bist::judge pass [result 1 1 3 2]] 0
} -result wrong

test judge-found {a fault found at its address and bit is right} -body {
    bist::judge {found 9 4} [march march_found.log]
} -result {right {found at address/bit 9/4}}

test judge-swapped {address and bit swapped is wrong} -body {
    bist::judge {found 4 9} [march march_found.log]
} -result {wrong {first failure at address/bit 9/4, expected 4/9}}

test judge-wrong-bit {the right address with another bit is wrong} -body {
    lindex [bist::judge {found 9 5} [result 1 1 9 4]] 0
} -result wrong

test judge-not-found {a fault that is not found is wrong} -body {
    bist::judge {found 6 15} [march march_clean.log]
} -result {wrong {fault not found (fail 0), expected address/bit 6/15}}

test judge-no-done {a run without done is wrong, even with the right failure} -body {
    bist::judge {found 9 4} [result 0 1 9 4]
} -result {wrong {done never rose}}

test judge-unknown {unknown result pins are wrong for a clean and a faulty model} -body {
    list [lindex [bist::judge pass [result 1 x 0 0]] 0] [lindex [bist::judge {found 9 4} [result 1 x x x]] 0] \
        [lindex [bist::judge pass [result x 0 0 0]] 0]
} -result {wrong wrong wrong}

test judge-known-miss {a listed miss that is missed is printed, not counted} -body {
    bist::judge missed [result 1 0 0 0]
} -result {known_miss {missed, as listed}}

test judge-miss-found {a listed miss that is found is wrong} -body {
    lindex [bist::judge missed [result 1 1 2 0]] 0
} -result wrong

# ---------------------------------------------------------------- reset
# The two modes' counts differ (3 and 4), so swapped modes show.
test reset-known {unknowns during and after reset add up per mode} -body {
    bist::reset_unknowns [read_case reset.log] reset.log
} -result {7 3 4}

test reset-blind {a mode with no unknown before reset fails} -body {
    bist::reset_unknowns [read_case reset_blind.log] reset_blind.log
} -returnCodes error -result {reset_blind.log: no unknown output before reset with test 1, so the count sees none}

test reset-missing {a missing count fails} -body {
    bist::reset_unknowns [read_case reset_missing.log] reset_missing.log
} -returnCodes error -result {reset_missing.log: no count after reset with test 0}

test reset-garbled {a garbled count fails} -body {
    bist::reset_unknowns [read_case reset_garbled.log] reset_garbled.log
} -returnCodes error -result {reset_garbled.log: garbled line: reset: during test 1 unknown none of 48}

test reset-twice {a count given twice fails} -body {
    bist::reset_unknowns "[read_case reset.log]reset: after test 1 unknown 0 of 48\n" twice.log
} -returnCodes error -result {twice.log: after test 1 given twice}

# ---------------------------------------------------------------- user mode
test user-known {wrong reads and the model's own violation lines are counted apart} -body {
    bist::user_result [read_case user.log] user.log
} -result {32 32 2 3}

test user-missing {output without a summary fails} -body {
    bist::user_result [read_case user_missing.log] user_missing.log
} -returnCodes error -result {user_missing.log: expected one user summary, found 0}

test user-unread {a run without reads fails} -body {
    bist::user_result [read_case user_unread.log] user_unread.log
} -returnCodes error -result {user_unread.log: 32 writes and 0 reads, nothing was checked}

test user-garbled {a garbled summary fails} -body {
    bist::user_result [read_case user_garbled.log] user_garbled.log
} -returnCodes error -result {user_garbled.log: garbled summary: user: writes 32 reads 32 wrong_reads two}

test violations-start {only lines that start with the model's name count} -body {
    bist::violations "sram16x16: one\n  sram16x16: two\nnote: sram16x16: three\nsram16x16: four\n"
} -result 2

cleanupTests
