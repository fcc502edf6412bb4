# self-test bench results

namespace eval bist {
    variable march_keys {done fail fail_addr fail_bit cycles operations samples sample_errors sequence_errors}
    variable result_keys {done fail fail_addr fail_bit}
}

# Read access of a parameter set as the model computes it, the slower of a
# rising and a falling bit
proc bist::read_access {values} {
    return [expr {max([model::read_access $values rise], [model::read_access $values fall])}]
}

# Committed parameter sets of a folder, by name
proc bist::parameter_sets {folder} {
    set sets {}
    foreach path [lsort [glob -nocomplain -directory $folder *.svh]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        dict set sets [file rootname [file tail $path]] [model::read_parameter_file $text $path]
    }
    if {[dict size $sets] == 0} {
        error "$folder: no parameter sets"
    }
    return $sets
}

# Name and read access of the slowest set in a dict of name to parameters
proc bist::slowest_set {sets} {
    if {[dict size $sets] == 0} {
        error "no parameter sets"
    }
    set slowest {}
    set worst -1.0
    foreach name [lsort [dict keys $sets]] {
        set access [read_access [dict get $sets $name]]
        if {$access > $worst} {
            set slowest $name
            set worst $access
        }
    }
    return [list $slowest $worst]
}

# The march testbench's summary line as a dict. The result pins may read
# x or z, which is kept as x so that the verdict can count it.
proc bist::march_result {text source} {
    variable march_keys
    variable result_keys
    set lines [lsearch -all -inline -regexp [split $text \n] {^march: }]
    if {[llength $lines] != 1} {
        error "$source: expected one march summary, found [llength $lines]"
    }
    set fields [lrange [lindex $lines 0] 1 end]
    if {[llength $fields] % 2 != 0} {
        error "$source: garbled summary: [lindex $lines 0]"
    }
    set result {}
    foreach {name value} $fields {
        if {$name ni $march_keys || [dict exists $result $name]} {
            error "$source: garbled summary: [lindex $lines 0]"
        }
        if {$name in $result_keys && [regexp {^[xXzZ]$} $value]} {
            set value x
        } elseif {![string is digit -strict $value]} {
            error "$source: $name is not a count: $value"
        }
        dict set result $name $value
    }
    foreach name $march_keys {
        if {![dict exists $result $name]} {
            error "$source: no $name in the summary"
        }
    }
    return $result
}

# Verdict of one run against its expectation: pass (clean model), found
# ADDRESS BIT, or missed (a fault on the list of misses). Returns right,
# wrong or known_miss, and the reason.
proc bist::judge {expect result} {
    set done [dict get $result done]
    set fail [dict get $result fail]
    set where "[dict get $result fail_addr]/[dict get $result fail_bit]"
    if {$done ne "1"} {
        return [list wrong "done never rose"]
    }
    switch [lindex $expect 0] {
        pass {
            if {$fail eq "0"} {
                return [list right "passed"]
            }
            return [list wrong "clean model reported fail $fail at address/bit $where"]
        }
        found {
            lassign $expect - address bit
            if {$fail ne "1"} {
                return [list wrong "fault not found (fail $fail), expected address/bit $address/$bit"]
            }
            if {$where ne "$address/$bit"} {
                return [list wrong "first failure at address/bit $where, expected $address/$bit"]
            }
            return [list right "found at address/bit $where"]
        }
        missed {
            if {$fail eq "0"} {
                return [list known_miss "missed, as listed"]
            }
            return [list wrong "listed as a miss, but reported fail $fail at address/bit $where"]
        }
        default {
            error "unknown expectation: $expect"
        }
    }
}

# Unknown output bits after reset from the reset testbench, both modes.
# Every mode must show unknowns before reset, or the count can't see them.
proc bist::reset_unknowns {text source} {
    set counts {}
    foreach line [split $text \n] {
        if {![string match "reset: *" $line]} {
            continue
        }
        if {![regexp {^reset: (before|during|after) test ([01]) unknown (\d+) of 48$} $line -> stage mode count]} {
            error "$source: garbled line: $line"
        }
        if {[dict exists $counts $stage,$mode]} {
            error "$source: $stage test $mode given twice"
        }
        dict set counts $stage,$mode $count
    }
    set unknowns 0
    foreach mode {0 1} {
        foreach stage {before during after} {
            if {![dict exists $counts $stage,$mode]} {
                error "$source: no count $stage reset with test $mode"
            }
        }
        if {[dict get $counts before,$mode] == 0} {
            error "$source: no unknown output before reset with test $mode, so the count sees none"
        }
        dict set counts test,$mode [expr {[dict get $counts during,$mode] + [dict get $counts after,$mode]}]
        incr unknowns [dict get $counts test,$mode]
    }
    return [list $unknowns [dict get $counts test,0] [dict get $counts test,1]]
}

# Lines of the timed model's violation messages
proc bist::violations {text} {
    return [llength [lsearch -all -regexp [split $text \n] {^sram16x16:}]]
}

# Writes, reads, wrong reads and model violations of the user-mode testbench
proc bist::user_result {text source} {
    set lines [lsearch -all -inline -regexp [split $text \n] {^user: writes }]
    if {[llength $lines] != 1} {
        error "$source: expected one user summary, found [llength $lines]"
    }
    if {![regexp {^user: writes (\d+) reads (\d+) wrong_reads (\d+)$} [lindex $lines 0] -> writes reads wrong]} {
        error "$source: garbled summary: [lindex $lines 0]"
    }
    if {$writes == 0 || $reads == 0} {
        error "$source: $writes writes and $reads reads, nothing was checked"
    }
    return [list $writes $reads $wrong [violations $text]]
}
