#!/usr/bin/env tclsh
# Supply pin uses of a written LEF

namespace eval supply_pins {
    # each supply pin and the USE it must carry, so that a place-and-route
    # flow joins it to its own grid
    variable uses {vdd POWER vss GROUND}
}

# The pins of a LEF's one macro, as a dict name -> USE ("" for none)
proc supply_pins::read_lef {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pins {}
    set pin ""
    set macros 0
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                incr macros
            }
            PIN {
                if {$pin ne ""} {
                    error "line $number: PIN inside PIN $pin"
                }
                set pin [lindex $words 1]
                if {[llength $words] != 2 || [dict exists $pins $pin]} {
                    error "line $number: unparsed or repeated PIN: $line"
                }
                dict set pins $pin ""
            }
            USE {
                if {$pin eq ""} {
                    continue
                }
                if {[llength $words] != 3 || [lindex $words 2] ne ";"} {
                    error "line $number: unparsed USE: $line"
                }
                dict set pins $pin [lindex $words 1]
            }
            END {
                if {$pin ne "" && [lindex $words 1] eq $pin} {
                    set pin ""
                } elseif {[lindex $words 1] eq "LIBRARY"} {
                    set ended 1
                }
            }
        }
    }
    if {$pin ne ""} {
        error "PIN $pin has no END"
    }
    if {$macros != 1} {
        error "expected one MACRO, found $macros"
    }
    if {!$ended} {
        error "no END LIBRARY"
    }
    return $pins
}

# Print each supply pin's USE; return the count of wrong ones
proc supply_pins::check {path} {
    variable uses
    set pins [read_lef $path]
    set wrong 0
    foreach {name use} $uses {
        if {![dict exists $pins $name]} {
            puts "$name: no PIN, wants USE $use"
            incr wrong
            continue
        }
        set found [dict get $pins $name]
        if {$found eq $use} {
            puts "$name: USE $use"
        } else {
            puts "$name: [expr {$found eq "" ? "no USE" : "USE $found"}], wants USE $use"
            incr wrong
        }
    }
    return $wrong
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: supply_pins.tcl LEF"
        exit 2
    }
    if {[catch {supply_pins::check [lindex $argv 0]} wrong]} {
        puts stderr "supply_pins: $wrong"
        exit 2
    }
    exit [expr {$wrong > 0}]
}
