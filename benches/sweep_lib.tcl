# wwl sweep measurement

namespace eval sweep {}

# Return the delay_ps figure of one ngspice log; anything but one positive
# number is an error.
proc sweep::parse_delay {text source} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*delay_ps\s*=(.*)$} $line -> value]} {
            lappend found [string trim $value]
        }
    }
    if {[llength $found] != 1} {
        error "$source: expected one delay_ps, found [llength $found]"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || !($value > 0)} {
        error "$source: delay_ps is not a positive number (\"$value\")"
    }
    return [expr {double($value)}]
}

# Ratio of the delay at the logical-effort point to the least delay
proc sweep::ratio {delays le_index} {
    if {$le_index < 0 || $le_index >= [llength $delays]} {
        error "no delay at index $le_index of [llength $delays]"
    }
    set least [tcl::mathfunc::min {*}$delays]
    return [expr {[lindex $delays $le_index] / $least}]
}
