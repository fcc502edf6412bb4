# March C- record and deck
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches gen march.tcl]
set cases [file join $root tests cases march]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] march_test_[pid]]
puts "reading cases in $cases"

proc case {name} { return [file join $::cases $name.rec] }

# read the short record
set record [march::read_record [case short]]

test read-known {inputs merge by time, samples keep address and word} -body {
    list [dict get $record period] [dict get $record start] [dict get $record done] \
        [dict get $record inputs] [dict get $record samples]
} -result {5.000 10.000 75.000 {{10.000 0 0 0 0} {20.000 0 0 1 0} {25.000 0 0 0 0} {30.000 3 5 0 0} {40.000 3 5 0 1} {50.000 3 5 0 0} {55.000 2 5 0 0} {65.000 2 5 0 1} {75.000 2 5 0 0}} {{45.000 3 5} {70.000 2 10}}}

# errors of the reader
foreach {name reason result} {
    garbled     {a data word that is not hex}  {short.rec:7: garbled line: input 30.000 3 00g5 0 0}
    unknown     {an unknown strobe level}      {short.rec:8: garbled line: input 40.000 3 0005 0 x}
    backward    {a time earlier than the last} {short.rec:10: time 44.000 ns is earlier than the line before}
    no_done     {a record without done}        {short.rec: no done line}
    no_samples  {a record without samples}     {short.rec: no samples}
    late_first  {a first input after start}    {short.rec:3: the first input must be at start}
    after_done  {a line after done}            {short.rec:16: line after done: input 80.000 2 0005 1 0}
} {
    test read-$name "$reason fails" -body {
        march::read_record [case $name]
    } -returnCodes error -result [string map [list short.rec [case $name]] $result]
}

test read-missing {a missing record fails} -body {
    march::read_record [case absent]
} -returnCodes error -result "[case absent] is missing"

# Latency 1.0 and setup 0.3 differ, so a swapped or doubled shift shows,
# and each pin keeps only its own changes.
test events-known {every event 1 ns late, only changes, none after stop} -body {
    set pins [march::pin_events $record 1.0 60.5]
    lmap pin {wr rd addr0 addr1 addr2 bit_in0 bit_in1 bit_in2} { list $pin [dict get $pins $pin] }
} -result {{wr {{0.0 0} {11.0 1} {16.0 0}}} {rd {{0.0 0} {31.0 1} {41.0 0} {56.0 1}}} {addr0 {{0.0 0} {21.0 1} {46.0 0}}} {addr1 {{0.0 0} {21.0 1}}} {addr2 {{0.0 0}}} {bit_in0 {{0.0 0} {21.0 1}}} {bit_in1 {{0.0 0}}} {bit_in2 {{0.0 0} {21.0 1}}}}

test checks-known {each check is 0.3 ns ahead of its edge, with its own word} -body {
    march::checks $record 0.3
} -result {{34.7 5 {read 0, word 3, 0x0005, edge at 35.000 ns}} {59.7 10 {read 1, word 2, 0x000A, edge at 60.000 ns}}}

test stop-known {the deck stops just after the last sampling edge} -body {
    march::stop $record 0.5
} -result 60.5

# first operations
test cut-known {two operations end where the third starts} -body {
    set cut [march::first_operations $record 2]
    list [dict get $cut done] [llength [dict get $cut inputs]] [dict get $cut samples]
} -result {65.000 7 {{45.000 3 5}}}

test cut-short {more operations than the record holds fails} -body {
    march::first_operations $record 3
} -returnCodes error -result {the record has fewer than 4 operations}

test cut-no-read {operations without a read fail} -body {
    march::first_operations $record 1
} -returnCodes error -result {no sample in the first 1 operations}

test first-write-known {the stored data comes from bit_in as wr first rises} -body {
    march::first_write {inputs {{0.0 0 0 0 0} {5.0 1 4660 0 0} {10.0 1 4660 1 0} {20.0 2 43981 1 0}}}
} -result 4660

test first-write-none {a record without a write fails} -body {
    march::first_write {inputs {{0.0 0 0 0 0} {5.0 1 4660 0 1}}}
} -returnCodes error -result {the record has no write}

# PWL and deck through the helpers of benches/gen/benches.tcl
puts "loading the bench helpers"
march::load_helpers

test pwl-known {wr and rd rise and fall at their shifted times} -body {
    array unset waves
    dict for {pin events} [march::pin_events $record 1.0 60.5] { set waves($pin) $events }
    list [pwl_source wr] [pwl_source rd]
} -result {{v_wr in_wr 0 pwl(0 0 11.000n 0 11.050n {vdd} 16.000n {vdd} 16.050n 0)} {v_rd in_rd 0 pwl(0 0 31.000n 0 31.050n {vdd} 41.000n {vdd} 41.050n 0 56.000n 0 56.050n {vdd})}}

test deck-known {the deck stops after the last edge and checks both reads} -setup {
    file mkdir $scratch
    set out_dir $scratch
} -body {
    march::deck short_march "short March bench" $record 1.0 0.3
    set text [files::read_text [file join $scratch short_march.sp]]
    list [regexp -inline -line {^\.tran .*$} $text] \
        [regexp -all -inline -line {^\.meas tran f\d+_0 .*$} $text] \
        [regexp -inline -line {^\.meas tran f1_1 .*$} $text] \
        [regexp -inline -line {^\.meas tran e1 .*$} $text] \
        [regexp -inline -line {^\.meas tran reads .*$} $text] \
        [regexp -inline -line {^\* stored data .*$} $text] \
        [lindex [split $text \n] 1]
} -cleanup {
    file delete -force $scratch
} -result [list {{.tran 200p 60.500n}} \
    {{.meas tran f0_0 find v(bit_out0) at=34.700n} {.meas tran f1_0 find v(bit_out0) at=59.700n}} \
    {{.meas tran f1_1 find v(bit_out1) at=59.700n}} \
    {{.meas tran e1 param='(f1_0 > 0.2*vdd)+(f1_1 < 0.8*vdd)+(f1_2 > 0.2*vdd)+(f1_3 < 0.8*vdd)+(f1_4 > 0.2*vdd)+(f1_5 > 0.2*vdd)+(f1_6 > 0.2*vdd)+(f1_7 > 0.2*vdd)+(f1_8 > 0.2*vdd)+(f1_9 > 0.2*vdd)+(f1_10 > 0.2*vdd)+(f1_11 > 0.2*vdd)+(f1_12 > 0.2*vdd)+(f1_13 > 0.2*vdd)+(f1_14 > 0.2*vdd)+(f1_15 > 0.2*vdd)'}} \
    {{.meas tran reads param='2'}} \
    {{* stored data at start: 0xFFFF in every word}} \
    {* Generated by benches/gen/march.tcl from a run of benches/march/record.sv; edit those, not this file.}]

# The recorder itself, at the full-speed clock. The first read (r0 of word
# 0) is sampled after 16 writes of three periods each, a setup period and
# one period of rd.
test record-run {the self-test makes 160 reads over 1120 periods on the clean model} -body {
    set recorded [march::read_record [march::record [file join $scratch record] 5.0]]
    set start [dict get $recorded start]
    set period [dict get $recorded period]
    lassign [lindex [dict get $recorded samples] 0] first address word
    list [llength [dict get $recorded samples]] \
        [expr {([dict get $recorded done] - $start) / $period}] \
        [expr {($first - $start) / $period}] $address $word
} -cleanup {
    file delete -force $scratch
} -result {160 1120.0 51.0 0 0}

cleanupTests
