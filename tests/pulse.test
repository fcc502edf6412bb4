# least wr pulse deck
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
puts "loading the bench helpers"
set argv {}
set argc 0
source [file join $root benches gen benches.tcl]
set flat 1

proc deck_lines {pattern text} {
    return [regexp -all -inline -line $pattern $text]
}

test pulse-deck-sources {wr's pulses keep 0.1 ps, the address moves ahead or with wr} -body {
    set text [join [pulse_bench {0.53 0.6012 0.5345 0.61}] \n]
    list [deck_lines {^v_wr .*$} $text] [deck_lines {^v_addr3 .*$} $text]
} -result [list {{v_wr in_wr 0 pwl(0 0 2.0000n 0 2.0500n {vdd} 2.5300n {vdd} 2.5800n 0 6.5300n 0 6.5800n {vdd} 7.1312n {vdd} 7.1812n 0 11.1312n 0 11.1812n {vdd} 11.6657n {vdd} 11.7157n 0 15.6657n 0 15.7157n {vdd} 16.2757n {vdd} 16.3257n 0)}} \
    {{v_addr3 in_addr3 0 pwl(0 0 1.000n 0 1.050n {vdd} 6.530n {vdd} 6.580n 0 10.131n 0 10.181n {vdd} 15.666n {vdd} 15.716n 0)}}]

test pulse-deck-pins {one pin measure for each write, in order} -body {
    deck_lines {^\.meas tran pin\d .*$} [join [pulse_bench {0.5 0.6 0.5 0.6}] \n]
} -result {{.meas tran pin1 trig v(wr) val='vdd/2' rise=1 targ v(wr) val='vdd/2' fall=1} {.meas tran pin2 trig v(wr) val='vdd/2' rise=2 targ v(wr) val='vdd/2' fall=2} {.meas tran pin3 trig v(wr) val='vdd/2' rise=3 targ v(wr) val='vdd/2' fall=3} {.meas tran pin4 trig v(wr) val='vdd/2' rise=4 targ v(wr) val='vdd/2' fall=4}}

test pulse-deck-words {every word is judged 3 ns after the last write, the written ones first with their new data} -body {
    set text [join [pulse_bench {0.5 0.6 0.5 0.6}] \n]
    list [llength [deck_lines {^\.meas tran f\d+_0 .*$} $text]] \
        [deck_lines {^\.meas tran f0_0 .*$} $text] \
        [deck_lines {^\.meas tran e1 .*$} $text] \
        [deck_lines {^\.meas tran f4_1 .*$} $text] \
        [deck_lines {^\.meas tran written_errors .*$} $text]
} -result [list 16 {{.meas tran f0_0 find v(xdut.xcol0_xc8_q) at=19.100n}} \
    {{.meas tran e1 param='(f1_0 > 0.2*vdd)+(f1_1 > 0.2*vdd)+(f1_2 > 0.2*vdd)+(f1_3 > 0.2*vdd)+(f1_4 > 0.2*vdd)+(f1_5 > 0.2*vdd)+(f1_6 > 0.2*vdd)+(f1_7 > 0.2*vdd)+(f1_8 > 0.2*vdd)+(f1_9 > 0.2*vdd)+(f1_10 > 0.2*vdd)+(f1_11 > 0.2*vdd)+(f1_12 > 0.2*vdd)+(f1_13 > 0.2*vdd)+(f1_14 > 0.2*vdd)+(f1_15 > 0.2*vdd)'}} \
    {{.meas tran f4_1 find v(xdut.xcol1_xc0_q) at=19.100n}} \
    {{.meas tran written_errors param='e0+e1+e2+e3'}}]

test pulse-deck-stored {each written word starts as its inverse} -body {
    set text [join [pulse_bench {0.5 0.6 0.5 0.6}] \n]
    deck_lines {^\.ic v\(xdut\.xcol0_xc(?:8|7|13|2|0)_q\)=\S+} $text
} -result {{.ic v(xdut.xcol0_xc0_q)=0.9} {.ic v(xdut.xcol0_xc2_q)=0.0} {.ic v(xdut.xcol0_xc7_q)=0.9} {.ic v(xdut.xcol0_xc8_q)=0.0} {.ic v(xdut.xcol0_xc13_q)=0.9}}

test pulse-deck-count {a width for each write is needed} -body {
    pulse_bench {0.5 0.6}
} -returnCodes error -result {pulse bench: 2 widths for 4 writes}

test pulse-deck-width {a width that is no positive time fails} -body {
    pulse_bench {0.5 -0.1 0.5 0.6}
} -returnCodes error -result {pulse bench: width '-0.1' is not a positive time}

cleanupTests
