# datasheet inputs and tables

source [file join [file dirname [file dirname [file normalize [info script]]]] lib values.tcl]

namespace eval datasheet {}

# The entry that binds: the largest under a max, the least under a min, and
# the only one of a row that has neither
proc datasheet::worst {entries direction} {
    if {[llength $entries] == 0} {
        error "no entries to take the worst of"
    }
    switch -- $direction {
        max - min {}
        none {
            if {[llength $entries] != 1} {
                error "[llength $entries] values of [dict get [lindex $entries 0] row] and no limit to pick one"
            }
        }
        default {
            error "unknown direction $direction"
        }
    }
    set worst [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        set value [dict get $entry value]
        if {($direction eq "max" && $value > [dict get $worst value]) ||
            ($direction eq "min" && $value < [dict get $worst value])} {
            set worst $entry
        }
    }
    return $worst
}

# Worst entry of a row with its point, spec and limit; with low and high,
# only the points whose supply lies between them count
proc datasheet::binding {values tables row source {low ""} {high ""}} {
    set spec [spec $tables $row]
    set entries {}
    foreach entry [values::row $values $row $source] {
        set point [point [dict get $entry where] [dict get $tables corner]]
        if {$low eq "" || [in_range $point $low $high]} {
            dict set entry point $point
            lappend entries $entry
        }
    }
    if {[llength $entries] == 0} {
        error "$source: no point of $row between $low and $high V"
    }
    set worst [worst $entries [direction $spec]]
    dict set worst spec $spec
    dict set worst limit [limit_words $spec]
    if {[stretch $spec]} {
        dict append worst limit " (stretch)"
    }
    return $worst
}

proc datasheet::figure_words {entry} {
    return [string trim "[shown [dict get $entry value]] [dict get $entry unit]"]
}

# ---------------------------------------------------------------- configuration
# [[spec]] and [[corner]] tables of a signoff configuration or limits file,
# as {spec {NAME {key value ...}} corner {NAME {...}}}. Strings lose their
# quotes; lists and inline tables stay as written.
proc datasheet::read_tables {text source} {
    set tables {spec {} corner {}}
    set kind ""
    set table {}
    foreach line [concat [split $text \n] {{[end]}}] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]?\]$} $line -> name]} {
            if {$kind ne ""} {
                if {![dict exists $table name]} {
                    error "$source: a \[\[$kind\]\] table has no name"
                }
                if {[dict exists $tables $kind [dict get $table name]]} {
                    error "$source: two \[\[$kind\]\] tables named [dict get $table name]"
                }
                dict set tables $kind [dict get $table name] $table
            }
            set kind [expr {$name in {spec corner} && [string match {\[\[*} $line] ? $name : ""}]
            set table {}
            continue
        }
        if {$kind eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$source: garbled line: $line"
        }
        if {[regexp {^"((?:[^"\\]|\\.)*)"$} $value -> string]} {
            set value [string map {\\\" \" \\\\ \\} $string]
        } elseif {![string is double -strict $value] && $value ni {true false} &&
                  ![regexp {^\[.*\]$} $value] && ![regexp {^\{.*\}$} $value]} {
            error "$source: garbled line: $line"
        }
        dict set table $key $value
    }
    return $tables
}

proc datasheet::merge_tables {first second} {
    foreach kind {spec corner} {
        dict for {name table} [dict get $second $kind] {
            if {[dict exists $first $kind $name]} {
                error "\[\[$kind\]\] $name is given twice"
            }
            dict set first $kind $name $table
        }
    }
    return $first
}

proc datasheet::spec {tables name} {
    if {![dict exists $tables spec $name]} {
        error "no \[\[spec\]\] row $name"
    }
    return [dict get $tables spec $name]
}

# max, min or none
proc datasheet::direction {spec} {
    if {[dict exists $spec max] && [dict exists $spec min]} {
        error "row [dict get $spec name] has both a min and a max"
    }
    foreach direction {max min} {
        if {[dict exists $spec $direction]} {
            return $direction
        }
    }
    return none
}

proc datasheet::limit_words {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    switch -- [direction $spec] {
        max { return "at most [dict get $spec max]$unit" }
        min { return "at least [dict get $spec min]$unit" }
    }
    return "none, reported"
}

proc datasheet::stretch {spec} {
    return [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"}]
}

# ---------------------------------------------------------------- points
# Corner, supply and temperature of a csv "where". A mismatch sample's
# number and what follows the first comma are kept as a note.
proc datasheet::point {where corners} {
    set corner [lindex [regexp -all -inline {[^\s,]+} $where] 0]
    if {$corner eq "" || ![dict exists $corners $corner]} {
        error "unknown corner in \"$where\""
    }
    if {[catch {values::place $where} place]} {
        error "garbled point \"$where\""
    }
    set notes {}
    if {[dict exists $place sample]} {
        lappend notes "sample [dict get $place sample]"
    }
    if {[dict get $place note] ne ""} {
        lappend notes [dict get $place note]
    }
    set point [dict create corner $corner \
        vdd [dict get $corners $corner vdd] temp [dict get $corners $corner temp] note [join $notes {, }]]
    dict for {key value} $place {
        if {$key ni {corner note sample}} {
            dict set point $key $value
        }
    }
    return $point
}

proc datasheet::point_words {point} {
    set words [format "%s, %s V, %s C" [dict get $point corner] \
        [volts [dict get $point vdd]] [number [dict get $point temp]]]
    if {[dict get $point note] ne ""} {
        append words ", [dict get $point note]"
    }
    return $words
}

proc datasheet::in_range {point low high} {
    set vdd [dict get $point vdd]
    return [expr {$vdd >= $low - 1e-6 && $vdd <= $high + 1e-6}]
}

# A number without trailing zeros
proc datasheet::number {value} {
    return [format %g $value]
}

# A supply with at least one decimal, as supplies are written
proc datasheet::volts {value} {
    set text [number $value]
    return [expr {[string first . $text] < 0 ? "$text.0" : $text}]
}

# A figure rounded for a table: three significant digits, and every digit
# ahead of the point
proc datasheet::shown {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude == 0} {
        return 0
    } elseif {$magnitude >= 100} {
        return [format %.0f $value]
    } elseif {$magnitude >= 10} {
        return [format %.1f $value]
    } elseif {$magnitude >= 1} {
        return [format %.2f $value]
    }
    return [format %.2g $value]
}

# ---------------------------------------------------------------- parameter sets
proc datasheet::temp_name {temp} {
    return [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
}

# A committed parameter set with the supply and temperature of its title line
proc datasheet::parameter_set {folder range corner temp} {
    set path [file join $folder ${range}_${corner}_[temp_name $temp].svh]
    set text [files::read_text $path]
    if {[catch {model::set_point $text $path} point]} {
        error "$path: garbled title line: [lindex [split $text \n] 0]"
    }
    lassign $point named vdd named_temp
    if {$named ne $corner || $named_temp != $temp} {
        error "$path: title line names $named, $named_temp C"
    }
    set values [model::read_parameter_file $text $path]
    dict set values vdd $vdd
    dict set values temp $temp
    return $values
}

# Figures of the timing table from one parameter set, in ns
proc datasheet::timing {values} {
    set read [expr {max([model::read_access $values rise], [model::read_access $values fall])}]
    set write [model::write_time $values]
    set pulses [model::least_pulse_figures $values]
    return [dict create \
        read_access $read \
        write_time $write \
        write_through [expr {$write + $read}] \
        read_off [dict get $values T_READ_OFF] \
        rd_low [dict get $values T_RD_LOW_MIN] \
        wr_pulse [dict get $pulses ahead] \
        wr_with_address [dict get $pulses with] \
        setup [dict get $values T_SETUP] \
        hold [dict get $values T_HOLD]]
}

# Least time by which a new address reaches a word line after the old word
# line has closed on wr's fall, over a list of parameter sets. Address hold
# is 0 ns only while this stays above zero.
proc datasheet::address_hold_margin {sets} {
    set margins {}
    foreach values $sets {
        lappend margins [expr {[dict get $values T_ADDR_BUF] + [dict get $values T_WRITE_DECODE] - [dict get $values T_WWL_OFF]}]
    }
    set margin [least $margins]
    if {$margin <= 0} {
        error "a new address reaches a word line [format %.4f [expr {-$margin}]] ns before the old one closes, so address hold is not 0 ns"
    }
    return $margin
}

proc datasheet::largest {numbers} {
    if {[llength $numbers] == 0} {
        error "no values to take the largest of"
    }
    return [tcl::mathfunc::max {*}$numbers]
}

proc datasheet::least {numbers} {
    if {[llength $numbers] == 0} {
        error "no values to take the least of"
    }
    return [tcl::mathfunc::min {*}$numbers]
}

# ---------------------------------------------------------------- device count
# Subcircuits of SPICE netlists as {NAME {devices N instances {SUBCKT ...}}}
proc datasheet::read_subcircuits {texts} {
    set subcircuits {}
    foreach {text source} $texts {
        set lines {}
        foreach raw [split $text \n] {
            if {[string match +* $raw] && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $raw 1 end]"
            } else {
                lappend lines $raw
            }
        }
        set name ""
        foreach line $lines {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> opened]} {
                if {$name ne ""} {
                    error "$source: .subckt $opened inside $name"
                }
                set name $opened
                set devices 0
                set instances {}
            } elseif {[regexp -nocase {^\.ends} $line]} {
                if {$name eq ""} {
                    error "$source: .ends without .subckt"
                }
                dict set subcircuits $name [dict create devices $devices instances $instances]
                set name ""
            } elseif {$name ne "" && [regexp -nocase {^[xm]} $line]} {
                set fields [regexp -all -inline {\S+} [lindex [split $line {$}] 0]]
                if {[llength $fields] >= 6 && [string match sg13_lv_* [lindex $fields 5]]} {
                    incr devices
                } else {
                    set called ""
                    foreach field [lrange $fields 1 end] {
                        if {![string match *=* $field]} {
                            set called $field
                        }
                    }
                    if {$called eq ""} {
                        error "$source: garbled instance: $line"
                    }
                    lappend instances $called
                }
            }
        }
        if {$name ne ""} {
            error "$source: .subckt $name has no .ends"
        }
    }
    return $subcircuits
}

proc datasheet::device_count {subcircuits name} {
    if {![dict exists $subcircuits $name]} {
        error "no subcircuit $name"
    }
    set count [dict get $subcircuits $name devices]
    foreach called [dict get $subcircuits $name instances] {
        incr count [device_count $subcircuits $called]
    }
    return $count
}

# Copies of each subcircuit inside top, at every level
proc datasheet::copies {subcircuits top} {
    if {![dict exists $subcircuits $top]} {
        error "no subcircuit $top"
    }
    set counts {}
    foreach called [dict get $subcircuits $top instances] {
        dict incr counts $called
        dict for {name number} [copies $subcircuits $called] {
            dict incr counts $name $number
        }
    }
    return $counts
}

# ---------------------------------------------------------------- results run
# Commit, date and wall time of the CI run that doc/results/README.md names
proc datasheet::results_run {text source} {
    set run {}
    foreach {key pattern} {
        commit {commit\s+([0-9a-f]{7,40})\M}
        date {(\d{4}-\d\d-\d\d)}
        wall {((?:\d+\s+min\s+)?\d+\s+s)\s+of\s+wall\s+time}
    } {
        if {![regexp $pattern $text -> value]} {
            error "$source: no $key of the CI run"
        }
        dict set run $key [regsub -all {\s+} $value " "]
    }
    return $run
}

# ---------------------------------------------------------------- template
# Lines between "@range NAME" and "@end" are kept for that range alone, and
# every {{name}} is replaced by its value
proc datasheet::fill {template values range source} {
    set lines {}
    set block ""
    set number 0
    foreach line [split $template \n] {
        incr number
        if {[regexp {^@range\s+(\S+)\s*$} $line -> name]} {
            if {$block ne ""} {
                error "$source:$number: @range inside @range $block"
            }
            set block $name
            continue
        }
        if {[regexp {^@end\s*$} $line]} {
            if {$block eq ""} {
                error "$source:$number: @end without @range"
            }
            set block ""
            continue
        }
        if {[string match @* $line]} {
            error "$source:$number: unknown directive: $line"
        }
        if {$block ne "" && $block ne $range} {
            continue
        }
        set filled ""
        set rest $line
        while {[regexp -indices {\{\{([a-z_]+)\}\}} $rest whole name]} {
            set key [string range $rest {*}$name]
            if {![dict exists $values $key]} {
                error "$source:$number: no value for {{$key}}"
            }
            append filled [string range $rest 0 [expr {[lindex $whole 0] - 1}]] [dict get $values $key]
            set rest [string range $rest [expr {[lindex $whole 1] + 1}] end]
        }
        append filled $rest
        if {[string first "{{" $rest] >= 0 || [string first "}}" $rest] >= 0} {
            error "$source:$number: garbled placeholder: $line"
        }
        lappend lines $filled
    }
    if {$block ne ""} {
        error "$source: @range $block has no @end"
    }
    return [join $lines \n]
}

# A markdown table from a header list and row lists
proc datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "table row of [llength $row] cells under [llength $header] headings"
        }
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Wrap the plain paragraphs of a markdown text to width; tables, headings,
# images, comments and fenced blocks are kept as they are
proc datasheet::reflow {text width} {
    set units {ns ps V C mV nA pJ um2 % fF}
    set lines {}
    set paragraph {}
    set fenced 0
    foreach line [concat [split $text \n] [list ""]] {
        set plain [expr {!$fenced && $line ne "" && ![regexp {^(\||#|!\[|```|<!--)} $line]}]
        if {$plain} {
            lappend paragraph {*}[regexp -all -inline {\S+} $line]
            continue
        }

        # keep a number with its unit and a code span in one piece
        set words {}
        set open 0
        foreach word $paragraph {
            if {$open || ([llength $words] > 0 && [string trimright $word .,] in $units &&
                          [string is double -strict [lindex $words end]])} {
                lset words end "[lindex $words end] $word"
            } else {
                lappend words $word
            }
            if {[regexp -all {`} $word] % 2} {
                set open [expr {!$open}]
            }
        }

        set current ""
        foreach word $words {
            if {$current ne "" && [string length "$current $word"] > $width} {
                lappend lines $current
                set current $word
            } else {
                set current [expr {$current eq "" ? $word : "$current $word"}]
            }
        }
        if {$current ne ""} {
            lappend lines $current
        }
        set paragraph {}
        if {[string match ```* $line]} {
            set fenced [expr {!$fenced}]
        }
        lappend lines $line
    }
    return [join [lrange $lines 0 end-1] \n]
}
