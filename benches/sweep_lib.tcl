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

# A sweep whose smallest and largest sizes give delays within 1 % of each
# other scaled nothing that the delay depends on, such as a driver with
# literal widths.
proc sweep::check_spread {delays} {
    if {[llength $delays] < 2} {
        error "a sweep needs two sizes or more"
    }
    set first [lindex $delays 0]
    set last [lindex $delays end]
    if {abs($first - $last) < 0.01 * min($first, $last)} {
        error [format "the smallest and largest sizes give %.1f and %.1f ps, within 1 %%: the sweep does not reach the driver" $first $last]
    }
}
