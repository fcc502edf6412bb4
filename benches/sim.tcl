#!/usr/bin/env tclsh
# whole-macro function run with progress

source [file join [file dirname [file dirname [file normalize [info script]]]] lib files.tcl]

namespace eval sim {
    variable heartbeat_ms 30000
}

# Checks of a function deck in order, as {index time_ns label}, from the
# comment above each check's first find
proc sim::checks {deck source} {
    set checks {}
    set label ""
    foreach line [split $deck \n] {
        if {[regexp {^\* (.+)$} $line -> comment]} {
            set label $comment
        } elseif {[regexp {^\.meas tran f(\d+)_0 find \S+ at=([0-9.]+)n$} $line -> index time]} {
            if {$index != [llength $checks]} {
                error "$source: check $index out of order"
            }
            lappend checks [list $index $time $label]
        }
    }
    if {![llength $checks]} {
        error "$source: no checks"
    }
    return $checks
}

# Wrong bits of each check from an ngspice log, as "check N at T ns, LABEL:
# K wrong bits" lines, and their sum
proc sim::report {checks log source} {
    set lines {}
    set total 0
    foreach check $checks {
        lassign $check index time label
        if {![regexp -line "^e$index\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "$source: no wrong-bit count for check $index ($label)"
        }
        set count [expr {round($value)}]
        lappend lines [format "check %d at %.1f ns, %s: %d wrong bit%s" $index $time $label $count \
            [expr {$count == 1 ? "" : "s"}]]
        incr total $count
    }
    return [list $lines $total]
}

# Run signoff sim in the background, echo its lines and say every half
# minute that ngspice is still at work
proc sim::run {config bench corner out} {
    variable heartbeat_ms
    variable done
    set started [clock milliseconds]
    set pipe [open "|signoff sim $config $bench --corner $corner -j 1 --out $out 2>@1" r]
    fconfigure $pipe -blocking 0 -buffering line
    set done ""
    fileevent $pipe readable [list sim::echo $pipe]
    set beat [after $heartbeat_ms [list sim::beat $bench $started]]
    vwait sim::done
    after cancel $beat
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    return $status
}

proc sim::echo {pipe} {
    variable done
    if {[gets $pipe line] >= 0} {
        puts $line
    } elseif {[eof $pipe]} {
        fileevent $pipe readable {}
        set done 1
    }
}

proc sim::beat {bench started} {
    variable heartbeat_ms
    puts [format "%s: ngspice at work, %d s" $bench [expr {([clock milliseconds] - $started) / 1000}]]
    flush stdout
    after $heartbeat_ms [list sim::beat $bench $started]
}

proc sim::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: sim.tcl CONFIG BENCH CORNER OUT"
    }
    lassign $arguments config bench corner out
    puts "$bench: signoff sim at $corner in $out, one thread"
    flush stdout
    set status [run $config $bench $corner $out]

    # Checks in the order of the committed deck, whose comments name them;
    # the run's own copy has lost its comments.
    set deck [file join [file dirname [file normalize [info script]]] $bench.sp]
    set log [file join $out spec $bench $corner run.log]
    lassign [report [checks [files::read_text $deck] $deck] [files::read_text $log] $log] lines total
    foreach line $lines {
        puts $line
    }
    puts "$bench: $total wrong bits over [llength $lines] checks"
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sim::main $argv} status]} {
        puts stderr "sim: $status"
        exit 1
    }
    exit $status
}
