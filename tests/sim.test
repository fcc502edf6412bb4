# function run report
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sim.tcl]
set cases [file join $root tests cases sim]
puts "reading cases in $cases"

set deck [files::read_text [file join $cases run.sp]]
set checks [sim::checks $deck run.sp]

test checks-known {each check keeps its index, time and label} -body {
    set checks
} -result {{0 11.900 {write-through word 0}} {1 16.900 {word 15 after write 0}} {2 63.900 {read word 5}}}

# The counts differ (0, 1, 2), so a check paired with the wrong count shows.
test report-known {each check's count is its own, and the sum is theirs} -body {
    sim::report $checks [files::read_text [file join $cases run.log]] run.log
} -result {{{check 0 at 11.9 ns, write-through word 0: 0 wrong bits} {check 1 at 16.9 ns, word 15 after write 0: 1 wrong bit} {check 2 at 63.9 ns, read word 5: 2 wrong bits}} 3}

test report-garbled {a count that is not a number fails} -body {
    sim::report $checks [files::read_text [file join $cases garbled.log]] garbled.log
} -returnCodes error -result {garbled.log: no wrong-bit count for check 1 (word 15 after write 0)}

test report-missing {a log without a check's count fails} -body {
    sim::report $checks [files::read_text [file join $cases short.log]] short.log
} -returnCodes error -result {short.log: no wrong-bit count for check 2 (read word 5)}

test checks-none {a deck without checks fails} -body {
    sim::checks "title\n.tran 200p 10n\n.end\n" empty.sp
} -returnCodes error -result {empty.sp: no checks}

test checks-order {a deck whose checks skip an index fails} -body {
    sim::checks "* read word 1\n.meas tran f1_0 find v(bit_out0) at=5.000n\n" skipped.sp
} -returnCodes error -result {skipped.sp: check 1 out of order}

cleanupTests
