# timed model fit and comparison
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_lib.tcl]
source [file join $root tests lib ngspice.tcl]
set cases [file join $root tests cases model]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc rounded {values} {
    set result {}
    dict for {name value} $values {
        dict set result $name [format %.4f $value]
    }
    return $result
}

# Crossing times of the slice's events for chosen terms, in seconds; data
# lists the bit_in to wbl and wbl_b delays, closed the wr fall to wwl at 10 %
proc synthetic_times {terms read_events write_events {data {0.5 0.6}} {closed 0.3}} {
    set times {}
    set start 2.0
    foreach event $read_events {
        lassign $event name kind edge
        set t $start
        if {$kind eq "strobe"} {
            dict set times ${name}_rd $t
            set t [expr {$t + [dict get $terms T_RD_STROBE]}]
            dict set times ${name}_rd_i $t
            set t [expr {$t + [dict get $terms T_RD_GATE]}]
        } else {
            dict set times ${name}_addr $t
            set t [expr {$t + [dict get $terms T_ADDR_BUF]}]
            dict set times ${name}_a $t
            set t [expr {$t + [dict get $terms T_READ_DECODE]}]
        }
        dict set times ${name}_rwl $t
        set suffix [expr {$edge eq "rise" ? "RISE" : "FALL"}]
        set t [expr {$t + [dict get $terms T_RBL_$suffix]}]
        dict set times ${name}_rbl $t
        dict set times ${name}_out [expr {$t + [dict get $terms T_OUT_$suffix]}]
        set start [expr {$start + 8.0}]
    }
    dict set times off_rd $start
    dict set times off_out [expr {$start + [dict get $terms T_READ_OFF]}]
    foreach event $write_events {
        lassign $event name kind
        set start [expr {$start + 10.0}]
        set t $start
        if {$kind eq "strobe"} {
            dict set times ${name}_wr $t
            set t [expr {$t + [dict get $terms T_WR_STROBE]}]
            dict set times ${name}_wr_i $t
            set t [expr {$t + [dict get $terms T_WR_GATE]}]
        } else {
            dict set times ${name}_addr $t
            set t [expr {$t + [dict get $terms T_ADDR_BUF]}]
            dict set times ${name}_a $t
            set t [expr {$t + [dict get $terms T_WRITE_DECODE]}]
        }
        dict set times ${name}_wwl $t
        dict set times ${name}_flip [expr {$t + [dict get $terms T_FLIP]}]
        set off [expr {$start + 5.0}]
        dict set times ${name}_wr_off $off
        dict set times ${name}_wwl_off [expr {$off + [dict get $terms T_WWL_OFF]}]
        dict set times ${name}_wwl_closed [expr {$off + $closed}]
        dict set times ${name}_bit_in $off
        dict set times ${name}_wbl [expr {$off + [lindex $data 0]}]
        dict set times ${name}_wbl_b [expr {$off + [lindex $data 1]}]
    }
    dict for {name value} $times {
        dict set times $name [expr {$value * 1e-9}]
    }
    return $times
}

set terms {
    T_RD_STROBE 0.10 T_RD_GATE 0.20 T_ADDR_BUF 0.12 T_READ_DECODE 0.35
    T_RBL_RISE 0.30 T_RBL_FALL 0.25 T_OUT_RISE 0.15 T_OUT_FALL 0.12 T_READ_OFF 0.9
    T_WR_STROBE 0.11 T_WR_GATE 0.18 T_WRITE_DECODE 0.33 T_FLIP 0.10 T_WWL_OFF 0.20
}
set read_events {{e0 strobe rise} {e1 address fall} {e2 address rise}}
set write_events {{w0 strobe} {w1 address}}

# ---------------------------------------------------------------- crossings
test when-edges {rise, fall and a 10 % level are found at their known times} -body {
    set deck [list "crossings" ".param vdd=1" \
        "v1 n 0 pwl(0 0 1n 0 1.1n 1 3n 1 3.1n 0)" ".tran 1p 4n" \
        [model::when t_rise v(n) rise 0.5] \
        [model::when t_fall v(n) fall 0.5] \
        [model::when t_low v(n) fall 0.5 0.1*vdd] ".end"]
    set found [ngspice::measures [join $deck \n] {t_rise t_fall t_low}]
    lmap name {t_rise t_fall t_low} {format %.4f [expr {[dict get $found $name] * 1e9}]}
} -result {1.0500 3.0500 3.0900}

test when-swapped-edge {a rise looked for on a falling-only node fails} -body {
    set deck [list "crossings" ".param vdd=1" \
        "v1 n 0 pwl(0 1 1n 1 1.1n 0)" ".tran 1p 2n" \
        [model::when t_rise v(n) rise 0.5] ".end"]
    ngspice::measures [join $deck \n] {t_rise}
} -returnCodes error -match glob -result {measure t_rise *}

# address bits 0 and 3 at chosen times, and the rising decoder lines behind a stub
proc address_deck {addr0 addr3 a0 a_n3} {
    return [join [list "address start" ".param vdd=1" \
        ".subckt lines tie" "rtie tie 0 1k" \
        "va0 a0 0 pwl(0 0 ${a0}n 0 [expr {$a0 + 0.1}]n 1)" \
        "van3 a_n3 0 pwl(0 0 ${a_n3}n 0 [expr {$a_n3 + 0.1}]n 1)" \
        ".ends lines" \
        "xdec tie lines" \
        "v0 addr0 0 pwl(0 0 ${addr0}n 0 [expr {$addr0 + 0.1}]n 1)" \
        "v3 addr3 0 pwl(0 1 ${addr3}n 1 [expr {$addr3 + 0.1}]n 0)" \
        ".tran 1p 5n" {*}[model::address_start x 8 1 1.0] ".end"] \n]
}

test address-start-latest {the latest moving bit and the latest rising line are taken} -body {
    set early [ngspice::measures [address_deck 1.0 1.5 2.0 2.6] {x_addr x_a}]
    set late [ngspice::measures [address_deck 1.5 1.0 2.6 2.0] {x_addr x_a}]
    lmap found [list $early $late] {
        format "%.3f %.3f" [expr {[dict get $found x_addr] * 1e9}] [expr {[dict get $found x_a] * 1e9}]
    }
} -result {{1.550 2.650} {1.550 2.650}}

test address-start-lines {the select line of a rising bit is a, of a falling bit a_n} -body {
    list [model::select_line 0 1] [model::select_line 3 1] [model::select_line 2 4]
} -result {xdec.a0 xdec.a_n3 xdec.a2}

test address-start-none {an address change that moves no bit fails} -body {
    model::address_start x 5 5 1.0
} -returnCodes error -result {address change 5 to 5 moves no bit}

# ---------------------------------------------------------------- figures
test figures-read {ngspice measure lines are read by name} -body {
    dict get [model::figures "  a_b = 1.5e-09\nx_c          =  -2.25e-10\nnoise line\n" {a_b x_c} log] x_c
} -result -2.25e-10

test meas-names {every .meas line is named, params too} -body {
    model::meas_names ".meas tran a when v(x)=0.5 rise=1\n.meas tran b_1 param='a*2'\n* .meas tran c\n.measure tran d find v(x) at=1n\n"
} -result {a b_1 d}

test figures-missing {a wanted measure that is not there fails} -body {
    model::figures "a = 1\n" {a b} log
} -returnCodes error -result {log: no value for b}

test figures-failed {a failed measure fails} -body {
    model::figures "a = failed\n" {a} log
} -returnCodes error -result {log: a is not a number ("failed")}

test figures-twice {a wanted measure printed twice fails} -body {
    model::figures "a = 1\na = 2\n" {a} log
} -returnCodes error -result {log: a is printed twice}

# ---------------------------------------------------------------- fit
test fit-known {chosen terms come back from the slice's crossing times} -body {
    set fitted [model::fit [synthetic_times $terms $read_events $write_events] $read_events $write_events]
    rounded $fitted
} -result [rounded [dict merge $terms {T_RD_LOW_MIN 1.0 T_SETUP 0.5 T_HOLD 0.0}]]

test fit-hold {hold is the wr fall to wwl at 10 % less the fastest data delay} -body {
    set fitted [model::fit [synthetic_times $terms $read_events $write_events {0.25 0.2} 0.3] $read_events $write_events]
    format "%.4f %.4f" [dict get $fitted T_HOLD] [dict get $fitted T_SETUP]
} -result {0.1000 0.1500}

test fit-worst-both-orders {the slower of two address reads sets the decode term either way} -body {
    set events {{e0 strobe rise} {e1 address fall} {e2 address rise} {e3 address fall}}
    set times [synthetic_times $terms $events $write_events]
    set slow [dict get $times e1_rwl]
    dict set times e1_rwl [expr {$slow + 0.1e-9}]
    dict set times e1_rbl [expr {[dict get $times e1_rbl] + 0.1e-9}]
    dict set times e1_out [expr {[dict get $times e1_out] + 0.1e-9}]
    set first [dict get [model::fit $times $events $write_events] T_READ_DECODE]
    set times [synthetic_times $terms $events $write_events]
    dict set times e3_rwl [expr {[dict get $times e3_rwl] + 0.1e-9}]
    dict set times e3_rbl [expr {[dict get $times e3_rbl] + 0.1e-9}]
    dict set times e3_out [expr {[dict get $times e3_out] + 0.1e-9}]
    set last [dict get [model::fit $times $events $write_events] T_READ_DECODE]
    format "%.4f %.4f" $first $last
} -result {0.4500 0.4500}

test fit-swapped-edge {a bit line that moves before its word line fails} -body {
    set times [synthetic_times $terms $read_events $write_events]
    dict set times e1_rbl [expr {[dict get $times e1_rwl] - 0.05e-9}]
    model::fit $times $read_events $write_events
} -returnCodes error -match glob -result {fit: T_RBL_FALL is * ns, not a positive delay}

test fit-missing {a missing crossing fails} -body {
    set times [synthetic_times $terms $read_events $write_events]
    dict unset times w1_flip
    model::fit $times $read_events $write_events
} -returnCodes error -match glob -result {*w1_flip*}

test fit-no-fall {a slice without a falling read can't fit the fall terms} -body {
    set events {{e0 strobe rise} {e2 address rise}}
    model::fit [synthetic_times $terms $events $write_events] $events $write_events
} -returnCodes error -result {fit: no event measures T_RBL_FALL}

test slice-names {every crossing that the fit reads is named} -body {
    set times [synthetic_times $terms $read_events $write_events]
    lsort [dict keys $times]
} -result [lsort [model::slice_names $read_events $write_events]]

test equations {read access and write time add the later path to the rest} -body {
    set fitted [dict merge $terms {T_RD_LOW_MIN 1.0}]
    format "%.4f %.4f %.4f" [model::read_access $fitted rise] [model::read_access $fitted fall] [model::write_time $fitted]
} -result {0.9200 0.8400 0.5500}

test parameter-file {the parameter file defines every parameter} -body {
    set text [model::parameter_file [dict merge $terms {T_RD_LOW_MIN 1.0 T_WR_MIN 0.19 T_WR_MIN_ADDR 0.25 T_SETUP 0.5 T_HOLD 0.0}] "tt" test]
    list [regexp -all {`define SRAM16X16_T_\w+ +[0-9.]+} $text] [regexp {SRAM16X16_T_READ_DECODE +0\.3500} $text] \
        [regexp {SRAM16X16_T_WR_MIN_ADDR +0\.2500} $text]
} -result {19 1 1}

test parameter-file-missing {a parameter file without every value fails} -body {
    model::parameter_file $terms "tt" test
} -returnCodes error -result {parameter file: no value for T_RD_LOW_MIN}

test least-pulse-figures {each case takes its own parameter} -body {
    model::least_pulse_figures [dict merge $terms {T_WR_MIN 0.19 T_WR_MIN_ADDR 0.25}]
} -result {ahead 0.19 with 0.25}

# ---------------------------------------------------------------- least wr pulse
# A stand-in for the search runs: a case writes from its threshold at the
# pin, which lies 5 ps above the source, and every call is counted
proc fake_run {thresholds widths} {
    incr ::fake_runs
    set results {}
    dict for {case width} $widths {
        set pin [expr {$width + 0.005}]
        dict set results $case [list $pin [expr {$pin >= [dict get $thresholds $case] ? 1 : 0}]]
    }
    return $results
}

proc found_pins {found} {
    set pins {}
    dict for {case result} $found {
        lassign $result pin width failing
        dict set pins $case [format "%.3f %.3f" $pin $failing]
    }
    return $pins
}

test pulse-brackets-known {each case's bracket is its own multiple of its path sum, on a 10 ps grid} -body {
    set brackets [model::pulse_brackets $terms]
    set moved [model::pulse_brackets [dict replace $terms T_FLIP 0.1002]]
    list [dict map {case bracket} $brackets {lmap value $bracket {format %.4f $value}}] [expr {$moved eq $brackets}]
} -result {{ahead {0.2500 0.2800} with {0.4200 0.4600}} 1}

test pulse-brackets-negative {a path that sums to no time fails} -body {
    model::pulse_brackets [dict replace $terms T_WWL_OFF 2.0]
} -returnCodes error -result {pulse brackets: the ahead path sums to -1.6100 ns}

test least-pulses-known {the search lands within 4 ps above each threshold, unequal either way} -body {
    set ::fake_runs 0
    set first [model::least_pulses {fake_run {ahead 0.50 with 0.62}} {ahead {0.45 0.60} with {0.55 0.75}}]
    set second [model::least_pulses {fake_run {ahead 0.62 with 0.50}} {ahead {0.55 0.75} with {0.45 0.60}}]
    set checks {}
    foreach found [list $first $second] thresholds {{ahead 0.50 with 0.62} {ahead 0.62 with 0.50}} {
        dict for {case result} $found {
            lassign $result pin width failing
            set threshold [dict get $thresholds $case]
            lappend checks [expr {$pin >= $threshold && $pin - $threshold <= 0.004 && $failing < $threshold
                                  && $pin - $failing <= 0.004}]
        }
    }
    list $checks [expr {$::fake_runs <= 12}]
} -result {{1 1 1 1} 1}

test least-pulses-widen {a bracket that writes at its low end or fails at its high end is widened} -body {
    set found [model::least_pulses {fake_run {ahead 0.20 with 1.50}} {ahead {0.45 0.60} with {0.45 0.60}}]
    dict map {case result} $found {
        lassign $result pin width failing
        expr {$pin >= [dict get {ahead 0.20 with 1.50} $case] && $pin - $failing <= 0.004}
    }
} -result {ahead 1 with 1}

test least-pulses-never {a case that no pulse up to 20 ns writes fails} -body {
    model::least_pulses {fake_run {ahead 50.0}} {ahead {0.45 0.60}}
} -returnCodes error -match glob -result {least pulse: ahead does not write with a * ns pulse}

test least-pulses-always {a case that every pulse writes fails} -body {
    model::least_pulses {fake_run {ahead 0.0}} {ahead {0.45 0.60}}
} -returnCodes error -match glob -result {least pulse: ahead writes with a * ns pulse}

proc garbled_run {widths} { return {ahead {0.5 maybe}} }
proc missing_run {widths} { return {} }

test least-pulses-garbled {a garbled or missing run result fails} -body {
    list [catch {model::least_pulses garbled_run {ahead {0.45 0.60}}} one] $one \
        [catch {model::least_pulses missing_run {ahead {0.45 0.60}}} two] $two
} -result {1 {least pulse: garbled result for ahead: 0.5 maybe} 1 {least pulse: the run gave nothing for ahead}}

test least-pulses-bracket {a bracket that does not rise fails} -body {
    model::least_pulses {fake_run {ahead 0.5}} {ahead {0.60 0.45}}
} -returnCodes error -result {least pulse: bracket "0.60 0.45" of ahead is not two rising positive times}

test least-pulse-values {each figure is its own case's pin pulse plus 15 %, unequal either way} -body {
    list [rounded [model::least_pulse_values {ahead {0.50 0.49 0.497 6} with {0.60 0.59 0.597 6}}]] \
        [rounded [model::least_pulse_values {ahead {0.60 0.59 0.597 6} with {0.50 0.49 0.497 6}}]]
} -result {{T_WR_MIN 0.5750 T_WR_MIN_ADDR 0.6900} {T_WR_MIN 0.6900 T_WR_MIN_ADDR 0.5750}}

test least-pulse-values-none {a case without a writing pulse fails} -body {
    model::least_pulse_values {ahead {"" 0.6 0.5 3} with {0.60 0.59 0.597 6}}
} -returnCodes error -result {least pulse values: ahead has no writing pulse ('')}

test pulse-results-known {the widest pin stands for a case, and one unwritten cell fails it} -body {
    set writes {{ahead 8 1} {with 7 0}}
    lmap results [list [model::pulse_results {pin0 0.5e-9 ok0 1 pin1 0.61e-9 ok1 0} $writes] \
        [model::pulse_results {pin0 0.5e-9 ok0 1 pin1 0.52e-9 ok1 0 pin2 0.51e-9 ok2 1} {{ahead 8 1} {ahead 2 0} {with 7 0}}]] {
        dict map {case result} $results {format "%.3f %d" {*}$result}
    }
} -result {{ahead {0.500 1} with {0.610 0}} {ahead {0.520 0} with {0.510 1}}}

test pulse-results-garbled {a judgement other than 0 or 1, or a missing pin, fails} -body {
    list [catch {model::pulse_results {pin0 0.5e-9 ok0 0.5} {{ahead 8 1}}} one] $one \
        [catch {model::pulse_results {ok0 1} {{ahead 8 1}}} two] $two
} -result {1 {search run: ok0 is 0.5, neither 0 nor 1} 1 {search run: no number for pin0}}

test pulse-deck-writes {one write for each open case, two columns judged each way} -body {
    set subcircuits [netlist::subcircuits [read_file [file join $cases pulse_cells.spi]]]
    set deck [model::pulse_deck {header.spice} $subcircuits {"xswr wr wr_i vdd vss strobe_wr"} {with 0.6}]
    set text [dict get $deck text]
    list [dict get $deck writes] [regexp -all -inline -line {^\.meas tran ok\d+ .*$} $text] \
        [regexp -all -inline -line {^xrd\d+ .*$} $text] [regexp -inline -line {^v_wr .*$} $text]
} -result [list {{with 7 0}} \
    {{.meas tran ok0 param='(q0_0 < 0.2*vdd) * (qb0_0 > 0.8*vdd) * (q0_1 > 0.8*vdd) * (qb0_1 < 0.2*vdd)'}} \
    {{xrd7 a0 a1 a2 a_n3 wr_i rd_i rd_n wwl7 rwl7 rwl_b7 vdd vss rowdec} {xrd8 a_n0 a_n1 a_n2 a3 wr_i rd_i rd_n wwl8 rwl8 rwl_b8 vdd vss rowdec}} \
    {{v_wr in_wr 0 pwl(0 0 2.000n 0 2.050n {vdd} 2.600n {vdd} 2.650n 0)}}]

test pulse-deck-unknown {an unknown case or a width that is no time fails} -body {
    list [catch {model::pulse_deck {} {} {} {late 0.6}} one] $one [catch {model::pulse_deck {} {} {} {ahead -1}} two] $two
} -result {1 {pulse deck: unknown case late} 1 {pulse deck: width -1 of ahead is not a positive time}}

test source-widths-known {each source is its target less its own pin offset} -body {
    lmap width [model::source_widths {0.5 0.6} {0.5 0.6} {0.505 0.597}] {format %.4f $width}
} -result {0.4950 0.6030}

test source-widths-far {a pin pulse far from its source fails} -body {
    model::source_widths {0.5} {0.5} {1.2}
} -returnCodes error -result {source widths: a pin pulse of 1.2000 ns is far from its source's 0.5000 ns}

test source-widths-garbled {a pin pulse that is no time fails} -body {
    model::source_widths {0.5 0.6} {0.5 0.6} {0.505 failed}
} -returnCodes error -result {source widths: 'failed' is not a positive time}

test source-widths-short {a missing pin pulse fails} -body {
    model::source_widths {0.5 0.6} {0.5 0.6} {0.505}
} -returnCodes error -result {source widths: 2 targets, 2 sources and 1 pin pulses}

test check-pins-within {pins inside 1 % of their targets pass, longer or shorter} -body {
    model::check_pins {0.5 0.6} {0.504 0.5941} 0.01
} -result {}

test check-pins-long {a pin 2 % long fails, in either place} -body {
    list [catch {model::check_pins {0.5 0.6} {0.51 0.6} 0.01}] [catch {model::check_pins {0.5 0.6} {0.5 0.612} 0.01}]
} -result {1 1}

test check-pins-short {a pin half its target fails} -body {
    model::check_pins {0.5} {0.25} 0.01
} -returnCodes error -result {pin check: a pin pulse of 0.2500 ns misses its 0.5000 ns target by more than 1.0 %}

test check-pins-garbled {a pin that is no number fails} -body {
    model::check_pins {0.5} {failed} 0.01
} -returnCodes error -result {pin check: pin pulse 'failed' is not a number}

# ---------------------------------------------------------------- read case
set read_deck [read_file [file join $root benches read.sp]]

test read-case-words {stored words come from the read bench's .ic lines} -body {
    set case [model::read_case $read_deck]
    set words [dict get $case words]
    format "%04X %04X %04X %04X %04X" [dict get $words 5] [dict get $words 10] [dict get $words 3] \
        [dict get $words 2] [dict get $words 0]
} -result {FFFF 0000 0F0F F00F AAAA}

test read-case-edges {edges are taken at the middle of each ramp} -body {
    set case [model::read_case $read_deck]
    lmap edge [dict get $case inputs rd] {format "%.3f %d" [expr {[lindex $edge 0] * 1e9}] [lindex $edge 1]}
} -result {{0.000 0} {2.025 1} {38.025 0} {39.025 1}}

test read-case-events {events and their access measures are listed} -body {
    set case [model::read_case $read_deck]
    list [lmap event [dict get $case events] {lindex $event 2}] [dict keys [dict get $case access]] \
        [llength [dict get $case access 0]] [dict get $case stop]
} -result {{rd_rise addr addr rd_fall rd_rise addr addr} {0 1 2 4 5 6} 16 75.0}

test read-case-level {a level that is neither 0 nor vdd fails} -body {
    model::read_case [string map {"v_rd in_rd 0 pwl(0 0 " "v_rd in_rd 0 pwl(0 0.5 "} $read_deck]
} -returnCodes error -result {read bench: level 0.5 of rd is neither 0 nor {vdd}}

test read-case-no-tran {a read bench without its .tran line fails} -body {
    model::read_case [regsub -line {^\.tran .*$} $read_deck ""]
} -returnCodes error -result {read bench: no .tran line}

test event-start {the latest edge of an event is its start} -body {
    set inputs {a {{0 0} {2.0e-9 1}} b {{0 1} {2.05e-9 0}} c {{0 0} {5e-9 1}}}
    format "%.4f %.4f" [model::event_start $inputs 2.0] [model::event_start $inputs 5.0]
} -result {2.0500 5.0000}

test event-start-none {an event with no input edge fails} -body {
    model::event_start {a {{0 0} {2.0e-9 1}}} 3.0
} -returnCodes error -result {no input edge at the event at 3.0 ns}

# The read testbench on a stub whose output follows its inputs through a
# 1.5 ns inertial delay. The rd fall of event 3 moves bit_out only after
# event 3 ends, 0.5 ns into event 4.
test read-testbench-stub {the testbench reports the stub's delays per event} -body {
    set case [model::read_case $read_deck]
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_test_[pid]]
    file mkdir $folder
    set channel [open [file join $folder read_case.sv] w]
    puts $channel [model::read_testbench $case]
    close $channel
    exec iverilog -g2012 -o [file join $folder tb.vvp] -s read_case \
        [file join $cases stub_model.sv] [file join $folder read_case.sv]
    set output [exec vvp -n [file join $folder tb.vvp]]
    file delete -force $folder
    set values [model::event_access $output [dict get $case events]]
    lmap index {0 1 2 3 4 5 6} {format %.3f [dict get $values $index]}
} -result {1.500 1.500 1.500 0.000 0.500 1.500 1.500}

test event-access-missing {a testbench output without an event fails} -body {
    model::event_access "event 0 access 1.5\n" {{0 2.0 rd_rise 5} {1 14.0 addr 10}}
} -returnCodes error -result {no access for event 1}

test event-access-garbled {a garbled access line fails} -body {
    model::event_access "event 0 access 1.5ns\n" {{0 2.0 rd_rise 5}}
} -returnCodes error -result {garbled line: event 0 access 1.5ns}

set small_case {
    events {{0 2.0 rd_rise 5} {1 14.0 addr 10} {2 26.0 addr 5}}
    access {0 {ae0_0 ae0_1} 1 {ae1_0 ae1_1}}
    stop 38.0
}

test macro-access-known {the worst bit of each event, both orders} -body {
    set values {t0 2.05e-9 oe0_0 3.0e-9 ae0_0 0.95e-9 oe0_1 3.25e-9 ae0_1 1.2e-9
                t1 14.05e-9 oe1_0 15.5e-9 ae1_0 1.45e-9 oe1_1 15.0e-9 ae1_1 0.95e-9}
    set result [model::macro_access $values $small_case]
    lmap index {0 1} {lassign [dict get $result $index] access missed; format "%.3f %d" $access $missed}
} -result {{1.200 0} {1.450 0}}

test macro-access-incomplete {a bit that never crossed counts as the whole event, a lower bound} -body {
    set values {t0 2.05e-9 oe0_0 3.0e-9 ae0_0 0.95e-9 oe0_1 failed ae0_1 1
                t1 14.05e-9 oe1_0 15.5e-9 ae1_0 1.45e-9 ae1_1 0.5e-9}
    set result [model::macro_access $values $small_case]
    lmap index {0 1} {lassign [dict get $result $index] access missed; format "%.3f %d" $access $missed}
} -result {{11.950 1} {11.950 1}}

test macro-access-late {a crossing after the event ended counts as the whole event} -body {
    set values {t0 2.05e-9 oe0_0 3.0e-9 ae0_0 0.95e-9 oe0_1 30.0e-9 ae0_1 27.95e-9
                t1 14.05e-9 oe1_0 15.5e-9 ae1_0 1.45e-9 oe1_1 15.0e-9 ae1_1 0.95e-9}
    set result [model::macro_access $values $small_case]
    lmap index {0 1} {lassign [dict get $result $index] access missed; format "%.3f %d" $access $missed}
} -result {{11.950 1} {1.450 0}}

test macro-access-no-start {an event without its start time fails} -body {
    model::macro_access {t0 2.05e-9 oe0_0 3.0e-9 ae0_0 0.95e-9 t1 failed} $small_case
} -returnCodes error -result {no start time t1 for event 1}

# ---------------------------------------------------------------- comparison
set events {{0 2.0 rd_rise 5} {1 14.0 addr 10} {2 26.0 addr 5} {3 38.0 rd_fall 10} {4 39.0 rd_rise 10}}

test access-by-kind {the worst access of each kind, whichever event holds it} -body {
    list [model::access_by_kind $events {0 1.0 1 2.0 2 1.5 3 9.0 4 0.5}] \
        [model::access_by_kind $events {0 0.5 1 1.5 2 2.0 3 9.0 4 1.0}]
} -result {{strobe 1.0 address 2.0} {strobe 1.0 address 2.0}}

test access-by-kind-missing {a read case without an address change fails} -body {
    model::access_by_kind {{0 2.0 rd_rise 5}} {0 1.0}
} -returnCodes error -result {no address access in the read case}

test error-known {10 % slow on the address path, exact on the strobe path} -body {
    format %.3f [model::error_pct {strobe 1.0 address 2.2} {strobe 1.0 address 2.0}]
} -result 10.000

test error-both-kinds {the larger error of the two kinds, in either place and sign} -body {
    list [format %.3f [model::error_pct {strobe 0.8 address 2.1} {strobe 1.0 address 2.0}]] \
        [format %.3f [model::error_pct {strobe 1.05 address 1.6} {strobe 1.0 address 2.0}]]
} -result {20.000 20.000}

test error-zero {a transistor access that is not positive fails} -body {
    model::error_pct {strobe 1.0 address 2.0} {strobe 0.0 address 2.0}
} -returnCodes error -result {transistor access for strobe is not positive: 0.0}

test worst-known {worst of named values, both orders} -body {
    list [model::worst {a 1 b 3 c 2} {a b c}] [model::worst {a 3 b 1 c 2} {c b a}]
} -result {3 3}

test worst-missing {a missing name fails} -body {
    model::worst {a 1} {a b}
} -returnCodes error -result {no value for b}

test macro-read {the read bench takes the run's files and keeps the unlisted blocks} -body {
    set text "title\n.lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice\n.include ../ip/column.spi\n.include ../ip/decoder.spi\nv1 a 0 1\n"
    model::macro_read $text {/run/header.spice /run/cells.spice} /ip {column rowdec}
} -result "title\n.include /run/header.spice\n.include /run/cells.spice\n.include /ip/decoder.spi\nv1 a 0 1\n\n"

test macro-read-unknown {an include the bench doesn't know fails} -body {
    model::macro_read "title\n.include other.spi\n" {h} /ip {column}
} -returnCodes error -result {unexpected include in the read bench: .include other.spi}

# ---------------------------------------------------------------- committed sets
test set-name {supply range, corner and temperature name a set} -body {
    list [model::set_name ss 1.08 -40.0] [model::set_name ss 0.95 105] [model::set_name tt 1.2 25] \
        [model::set_name ff 1.05 -40]
} -result {full_ss_m40 low_ss_105 full_tt_25 low_ff_m40}

set full_set [dict merge $terms {T_RD_LOW_MIN 1.0 T_WR_MIN 0.19 T_WR_MIN_ADDR 0.25 T_SETUP 0.5 T_HOLD 0.0}]

test parameter-file-round-trip {a written set reads back} -body {
    lsort -stride 2 [rounded [model::read_parameter_file [model::parameter_file $full_set tt test] set]]
} -result [lsort -stride 2 [rounded $full_set]]

test set-point {a set's title gives its corner, supply and temperature} -body {
    set point [model::set_point [model::parameter_file $full_set "ss, 0.95 V, -40.0 C" test] set]
    list $point [model::same_point $point {ss 0.95 -40}] [model::same_point $point {ss 1.08 -40}] \
        [model::same_point $point {tt 0.95 -40}] [model::same_point $point {ss 0.95 105}]
} -result {{ss 0.95 -40.0} 1 0 0 0}

test set-point-garbled {a set without its title line fails} -body {
    model::set_point "`define SRAM16X16_T_FLIP 0.1\n" set
} -returnCodes error -result {set: no corner, supply and temperature in "`define SRAM16X16_T_FLIP 0.1"}

test parameter-file-garbled {a define without a number fails} -body {
    model::read_parameter_file "`define SRAM16X16_T_FLIP  fast  // x\n" set
} -returnCodes error -result {set: garbled line: `define SRAM16X16_T_FLIP  fast  // x}

test parameter-file-short {a set without every parameter fails} -body {
    model::read_parameter_file "`define SRAM16X16_T_FLIP  0.1  // x\n" set
} -returnCodes error -result {set: no value for T_RD_STROBE}

test drift-both-ways {the largest difference counts, faster or slower} -body {
    set slower [dict replace $full_set T_FLIP 0.1025]
    set faster [dict replace $full_set T_SETUP 0.4950]
    list [format %.2f [model::drift_ps $slower $full_set]] [format %.2f [model::drift_ps $full_set $faster]] \
        [format %.2f [model::drift_ps $full_set $full_set]]
} -result {2.50 5.00 0.00}

cleanupTests
