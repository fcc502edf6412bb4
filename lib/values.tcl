# sign-off values reader

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval values {
    variable header {row where value unit netlist}
}

# A finite decimal number; Tcl's own test lets nan and inf through
proc values::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Fields of one csv line; a quoted field may hold commas and doubled quotes.
# Returns an empty list for a line that breaks the quoting.
proc values::fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set opened 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } else {
                set quoted 0
                set next [string index $line [expr {$i + 1}]]
                if {$next ne "," && $next ne ""} {
                    return {}
                }
            }
        } elseif {$char eq "\""} {
            if {$field ne "" || $opened} {
                return {}
            }
            set quoted 1
            set opened 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
            set opened 0
        } else {
            append field $char
        }
    }
    if {$quoted} {
        return {}
    }
    lappend fields $field
    return $fields
}

# Rows of a spec/values.csv as a list of dicts
proc values::parse {text source} {
    variable header
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] == 0 || [fields [string trimright [lindex $lines 0] \r]] ne $header} {
        error "$source: the first line is not \"[join $header ,]\""
    }
    set entries {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {$line eq ""} {
            continue
        }
        set found [fields $line]
        if {[llength $found] != [llength $header]} {
            error "$source:$number: garbled line: $line"
        }
        set entry {}
        foreach name $header field $found {
            dict set entry $name $field
        }
        if {![number [dict get $entry value]] || [dict get $entry row] eq ""} {
            error "$source:$number: garbled line: $line"
        }
        lappend entries $entry
    }
    return $entries
}

proc values::read {path} {
    return [parse [files::read_text $path] $path]
}

# Entries of one row, in the file's order
proc values::row {entries row source} {
    set found {}
    foreach entry $entries {
        if {[dict get $entry row] eq $row} {
            lappend found $entry
        }
    }
    if {[llength $found] == 0} {
        error "$source: no row $row"
    }
    return $found
}

# A csv "where" such as "ss temp=-40.0 vdd=1.08 sample 3, 3sigma of 40" as
# a dict: its corner, each setting, the sample if any, and what follows the
# first comma as a note
proc values::place {where} {
    set head $where
    set note ""
    set comma [string first , $where]
    if {$comma >= 0} {
        set head [string range $where 0 [expr {$comma - 1}]]
        set note [string trim [string range $where [expr {$comma + 1}] end]]
    }
    set words [regexp -all -inline {\S+} $head]
    set place [dict create corner [lindex $words 0] note $note]
    for {set i 1} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        if {$word eq "sample" && [string is integer -strict [lindex $words [expr {$i + 1}]]]} {
            incr i
            dict set place sample [lindex $words $i]
        } elseif {[regexp {^(\w+)=(\S+)$} $word -> key value] && [number $value]} {
            dict set place $key $value
        } else {
            error "garbled place \"$where\""
        }
    }
    return $place
}
