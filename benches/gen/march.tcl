#!/usr/bin/env tclsh
# sram16x16 March C- bench writer

# The self-test's flops and muxes are not simulated, so every input event
# moves later by the strobe budget of flow/bist/constraint.sdc (0.14 of the
# period), the latest that the flow lets a strobe reach the macro. bit_out
# is checked at the time the same constraints give the macro to answer,
# the strobe budget plus the datasheet's slowest read access of the range
# after the edge that raises rd. Times in ns.
#   deck        period  strobe budget  read access
set march_decks {
    march_full  5.0     0.70           2.21
    march_low   10.0    1.40           3.41
}

# largest transient step (ns). A 1 ns step stopped both runs with a
# timestep too small; the function bench's 200 ps and a tighter reltol ran.
set max_step 0.2
set reltol 1e-4

# The record is of the self-test's pins, which no model timing changes, so
# any committed parameter set serves.
set record_params low_ss_m40

# the deck runs on this long past the last sampling edge (ns)
set stop_after 0.5

set march_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $march_root lib files.tcl]

namespace eval march {
    variable bits 16
    variable abits 4
    variable number {[0-9]+(?:\.[0-9]+)?}
}

# ---------------------------------------------------------------- record
# Read a record of benches/march/record.sv into a dict: period, start and
# done (ns), inputs as {time addr bit_in wr rd} with one entry a time (the
# last line of a time stands), and samples as {time addr word}.
proc march::read_record {path} {
    variable number
    set text [files::read_text $path]
    set record [dict create inputs {} samples {}]
    set previous -1.0
    set index 0
    foreach line [split [string trimright $text \n] \n] {
        incr index
        set where "$path:$index"
        if {[dict exists $record done]} {
            error "$where: line after done: $line"
        }
        if {[regexp "^(period|start|done) ($number)\$" $line -> key time]} {
            set kind $key
        } elseif {[regexp "^input ($number) (\[0-9a-f\]) (\[0-9a-f\]{4}) (\[01\]) (\[01\])\$" $line -> time addr data wr rd]} {
            set kind input
        } elseif {[regexp "^sample ($number) (\[0-9a-f\]) (\[0-9a-f\]{4})\$" $line -> time addr word]} {
            set kind sample
        } else {
            error "$where: garbled line: $line"
        }

        # order: period, start, then events in time up to done
        switch $kind {
            period {
                if {$index != 1 || $time <= 0} { error "$where: period must be the first line, above zero" }
                dict set record period $time
                continue
            }
            start {
                if {$index != 2} { error "$where: start must follow the period" }
            }
            default {
                if {![dict exists $record start]} { error "$where: $kind before start" }
            }
        }
        if {$time < $previous} {
            error "$where: time $time ns is earlier than the line before"
        }
        set previous $time

        switch $kind {
            start - done { dict set record $kind $time }
            input {
                set event [list $time [scan $addr %x] [scan $data %x] $wr $rd]
                set inputs [dict get $record inputs]
                if {[llength $inputs] && [lindex $inputs end 0] == $time} {
                    lset inputs end $event
                } else {
                    if {![llength $inputs] && $time != [dict get $record start]} {
                        error "$where: the first input must be at start"
                    }
                    lappend inputs $event
                }
                dict set record inputs $inputs
            }
            sample {
                dict lappend record samples [list $time [scan $addr %x] [scan $word %x]]
            }
        }
    }
    foreach key {period start done} {
        if {![dict exists $record $key]} { error "$path: no $key line" }
    }
    if {![llength [dict get $record samples]]} {
        error "$path: no samples"
    }
    return $record
}

# Keep the first count operations (rises of wr or rd) of a record; it ends
# where the next operation would start.
proc march::first_operations {record count} {
    set seen 0
    set wr 0
    set rd 0
    set cut ""
    foreach event [dict get $record inputs] {
        lassign $event time - - next_wr next_rd
        if {(!$wr && $next_wr) || (!$rd && $next_rd)} {
            incr seen
            if {$seen == $count + 1} {
                set cut $time
                break
            }
        }
        set wr $next_wr
        set rd $next_rd
    }
    if {$cut eq ""} {
        error "the record has fewer than [expr {$count + 1}] operations"
    }
    dict set record inputs [lmap event [dict get $record inputs] {
        if {[lindex $event 0] >= $cut} break
        set event
    }]
    dict set record samples [lmap sample [dict get $record samples] {
        if {[lindex $sample 0] >= $cut} break
        set sample
    }]
    dict set record done $cut
    if {![llength [dict get $record samples]]} {
        error "no sample in the first $count operations"
    }
    return $record
}

# ---------------------------------------------------------------- deck times
# Stop time of the deck, in deck time: the last sampling edge and a little
proc march::stop {record after} {
    return [expr {[lindex [dict get $record samples] end 0] - [dict get $record start] + $after}]
}

# Each pin's levels as {time level} lists from time zero (the record's
# start), every event moved later by the latency and none after stop; the
# first entry is the level at zero.
proc march::pin_events {record latency stop} {
    variable bits
    variable abits
    set origin [dict get $record start]
    set pins {}
    set first 1
    foreach event [dict get $record inputs] {
        lassign $event time addr data wr rd
        set at [expr {$first ? 0.0 : $time - $origin + $latency}]
        if {$at > $stop} break
        set levels [list wr $wr rd $rd]
        for {set b 0} {$b < $abits} {incr b} { lappend levels addr$b [expr {($addr >> $b) & 1}] }
        for {set b 0} {$b < $bits} {incr b} { lappend levels bit_in$b [expr {($data >> $b) & 1}] }
        foreach {pin level} $levels {
            if {$first} {
                dict set pins $pin [list [list $at $level]]
            } elseif {[lindex [dict get $pins $pin] end 1] != $level} {
                dict lappend pins $pin [list $at $level]
            }
        }
        set first 0
    }
    return $pins
}

# Checks for measure::wrong_bits, as {time word label}, a setup time ahead
# of each sampling edge
proc march::checks {record setup} {
    set origin [dict get $record start]
    set checks {}
    set index 0
    foreach sample [dict get $record samples] {
        lassign $sample time addr word
        set at [expr {$time - $origin - $setup}]
        lappend checks [list $at $word [format "read %d, word %d, 0x%04X, edge at %.3f ns" $index $addr $word [expr {$time - $origin}]]]
        incr index
    }
    return $checks
}

# bit_in as wr first rises
proc march::first_write {record} {
    foreach event [dict get $record inputs] {
        lassign $event - - data wr
        if {$wr} { return $data }
    }
    error "the record has no write"
}

# ---------------------------------------------------------------- tools
proc march::run {folder args} {
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$args 2>@1} output]
    cd $here
    if {$status} {
        error "[lindex $args 0] failed: [string range $output end-2000 end]"
    }
    return $output
}

# Compile the recorder and record one run at a clock period; returns the
# record's path
proc march::record {folder period} {
    global march_root record_params env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { error "$tool is not on PATH" }
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set sources [list \
        [file join $march_root model params $record_params.svh] \
        [file join $kit sg13g2_udp.v] [file join $kit sg13g2_stdcell.v] \
        [file join $march_root model sram16x16.sv] \
        [file join $march_root rtl sram16x16_bist.sv] \
        [file join $march_root benches march record.sv]]
    file mkdir $folder
    if {![file exists [file join $folder record.vvp]]} {
        puts "march: compiling the recorder in $folder"
        run $folder iverilog -g2012 -o record.vvp -s march_record {*}$sources
    }
    set name [format "record_%gns.txt" $period]
    set output [run $folder vvp -n record.vvp +period=$period +record=$name]
    if {![regexp -line {^record: (\d+) samples} $output -> count]} {
        error "recorder gave no summary: [string range $output end-2000 end]"
    }
    puts "march: [lindex [regexp -inline -line {^record: .*$} $output] 0]"
    return [file join $folder $name]
}

# Load the whole-macro deck helpers of benches/gen/benches.tcl
proc march::load_helpers {} {
    global march_root
    if {[catch {uplevel #0 [list source [file join $march_root benches gen benches.tcl]]} message]} {
        error "loading benches/gen/benches.tcl: $message"
    }
}

# ---------------------------------------------------------------- deck
proc march::deck {name title record clock_to_pin sample_setup} {
    global max_step reltol stop_after waves
    variable bits
    variable abits

    set stop [stop $record $stop_after]
    set pins [pin_events $record $clock_to_pin $stop]
    array unset waves
    dict for {pin events} $pins { set waves($pin) $events }
    if {[lindex $waves(rd) 0 1] != 0} {
        error "$name: rd must start low for rbl's rest level"
    }
    set stored [inverse [first_write $record]]
    set checks [checks $record $sample_setup]

    set lines [header $title]
    lset lines 1 "* Generated by benches/gen/march.tcl from a run of benches/march/record.sv; edit those, not this file."
    lappend lines {*}[fixture]
    lappend lines ""
    lappend lines [format "* stored data at start: 0x%04X in every word" $stored]
    for {set w 0} {$w < $::words} {incr w} { lappend lines {*}[store $w $stored] }
    lappend lines "* rbl at rest, rd low at time zero"
    lappend lines {*}[rest_rbl]
    lappend lines ""
    lappend lines [format "* self-test clock %g ns; inputs %g ns after each edge, bit_out checked %g ns before each sampling edge" \
        [dict get $record period] $clock_to_pin $sample_setup]
    lappend lines ".option reltol=$reltol"
    lappend lines ".tran [format %gp [expr {$max_step * 1000}]] [format %.3fn $stop]"
    lappend lines ".save [probes bit_out $bits]"
    lappend lines ""
    lappend lines "* wrong bits"
    lappend lines {*}[measure::wrong_bits errors $checks $bits "v(bit_out%d)"]
    lappend lines ".meas tran reads param='[llength $checks]'"
    write_deck $name $lines
}

proc march::main {arguments} {
    global march_root march_decks
    set operations ""
    if {[lindex $arguments 0] eq "-operations"} {
        set operations [lindex $arguments 1]
        if {![string is integer -strict $operations] || $operations < 1} {
            error "-operations needs a count above zero"
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] > 1} {
        error "usage: march.tcl ?-operations N? ?OUT_DIR?"
    }
    set out [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $march_root benches]}]
    set work [file join $march_root build march]

    puts "march: loading the deck helpers of benches/gen/benches.tcl"
    load_helpers
    set ::out_dir $out
    foreach {name period budget access} $march_decks {
        set record [read_record [record $work $period]]
        set title "sram16x16 March C- bench, [format %g $period] ns clock"
        if {$operations ne ""} {
            set record [first_operations $record $operations]
            append name _$operations
            append title ", first $operations operations"
        }
        puts [format "march: %s, %d inputs, %d reads" $name \
            [llength [dict get $record inputs]] [llength [dict get $record samples]]]
        deck $name $title $record $budget [expr {$period - $budget - $access}]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {march::main $argv} message]} {
        puts stderr "march: $message"
        exit 1
    }
}
