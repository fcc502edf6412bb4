# macro netlists are transistors
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Join continuation lines and drop comments
proc netlist_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {\s\$\s.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Return a dict: subcircuit name -> list of element lines
proc subcircuits {paths} {
    set result {}
    foreach path $paths {
        set current {}
        foreach line [netlist_lines [read_file $path]] {
            set words [split [regsub -all {\s+} $line " "] " "]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set current [lindex $words 1]
                dict set result $current {}
            } elseif {[string match .ends* $first]} {
                set current {}
            } elseif {$current ne "" && [string index $first 0] ne "."} {
                dict lappend result $current $line
            }
        }
    }
    return $result
}

set blocks [subcircuits [glob [file join $root ip *.spi]]]

# Return the problems of one element line
proc check_element {line blocks {block ""}} {
    set words [split [regsub -all {\s+} $line " "] " "]
    set kind [string tolower [string index [lindex $words 0] 0]]
    switch $kind {
        x {
            # the subcircuit name is the last word before any parameter
            set model ""
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} { break }
                set model $word
            }
            if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
                if {[regexp {(^|\s)m=} $line]} { return "m= on a device: $line" }
                return {}
            }
            if {![dict exists $blocks $model]} { return "unknown subcircuit $model: $line" }
            if {[regexp {(^|\s)m=} $line]} { return "m= on an own subcircuit: $line" }
            return {}
        }
        c {
            # wire estimates only, to vss and below 20 fF, but for the
            # coupling of abutted columns
            lassign $words name node other value
            if {$other ne "vss" && $block ne "column_neighbour"} { return "capacitor not to vss: $line" }
            if {![regexp {^([0-9.]+)f$} $value -> femto] || $femto >= 20} {
                return "capacitor not a wire estimate: $line"
            }
            return {}
        }
        default { return "element that is not a transistor or wire: $line" }
    }
}

test only-transistors {every block holds kit transistors, own blocks and wire estimates} -body {
    set problems {}
    dict for {name lines} $blocks {
        foreach line $lines {
            set problem [check_element $line $blocks $name]
            if {$problem ne ""} { lappend problems "$name: $problem" }
        }
    }
    set problems
} -result {}

test every-block {the top level or its wire estimates reach every block} -body {
    set reached {}
    set queue {sram16x16 decoder_wires row_wires bit_wires column_neighbour}
    while {[llength $queue]} {
        set queue [lassign $queue name]
        if {$name in $reached} { continue }
        lappend reached $name
        foreach line [dict get $blocks $name] {
            if {[regexp -nocase {^x\S*\s.*?\s([a-z_0-9]+)(\s+\S+=.*)?$} $line -> model] && [dict exists $blocks $model]} {
                lappend queue $model
            }
        }
    }
    set unreached {}
    foreach name [dict keys $blocks] {
        if {$name ni $reached} { lappend unreached $name }
    }
    set unreached
} -result {}

test benches-include {each whole-macro bench includes every block file} -body {
    set missing {}
    set files [lsort [lmap path [glob [file join $root ip *.spi]] {file tail $path}]]
    foreach bench {function read write leakage energy} {
        set text [read_file [file join $root benches $bench.sp]]
        foreach file $files {
            if {[string first ".include ../ip/$file" $text] < 0} { lappend missing "$bench: $file" }
        }
    }
    set missing
} -result {}

test planted-element {a behavioural source in a block is found} -body {
    check_element "bsrc out 0 v=v(in)" $blocks
} -match glob -result {element that is not a transistor*}

test planted-multiplier {m= on an own subcircuit is found} -body {
    check_element "xc0 a b c d e f vdd vss bitcell m=2" $blocks
} -match glob -result {m= on an own subcircuit*}

test planted-coupling {a capacitor between two nets outside the column coupling is found} -body {
    check_element "cx rbl wbl 1f" $blocks bit_wires
} -match glob -result {capacitor not to vss*}

test planted-capacitor {a large capacitor is not taken for a wire} -body {
    check_element "cbig rbl vss 1p" $blocks
} -match glob -result {capacitor not a wire estimate*}

cleanupTests
