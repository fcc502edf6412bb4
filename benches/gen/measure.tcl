# measurement lines for the whole-macro benches

namespace eval measure {}

# crossing of a node after a time, as an absolute time
proc measure::crossing {name node level edge after_ns} {
    return ".meas tran $name when $node='$level' $edge=1 td=[format %.3fn $after_ns]"
}

# running maximum of named measures
proc measure::worst_of {name items} {
    set lines [list ".meas tran ${name}_0 param='[lindex $items 0]'"]
    for {set i 1} {$i < [llength $items]} {incr i} {
        lappend lines ".meas tran ${name}_$i param='max(${name}_[expr {$i - 1}], [lindex $items $i])'"
    }
    lappend lines ".meas tran ${name}_worst param='${name}_[expr {[llength $items] - 1}]'"
    return $lines
}

# latest of named measures, as one expression
proc measure::latest {items} {
    set expression [lindex $items 0]
    foreach item [lrange $items 1 end] { set expression "max($expression, $item)" }
    return $expression
}

# Count bits on the wrong side of 80 % (a one) or 20 % (a zero) of vdd at each
# check. checks: list of {time_ns value label ?node?}; node: format taking
# the bit, unless a check gives its own.
proc measure::wrong_bits {name checks bits node} {
    set lines {}
    set index 0
    foreach check $checks {
        lassign $check time value label own
        lappend lines "* $label"
        set terms {}
        for {set b 0} {$b < $bits} {incr b} {
            set probe [format [expr {$own eq "" ? $node : $own}] $b]
            lappend lines ".meas tran f${index}_$b find $probe at=[format %.3fn $time]"
            if {($value >> $b) & 1} {
                lappend terms "(f${index}_$b < 0.8*vdd)"
            } else {
                lappend terms "(f${index}_$b > 0.2*vdd)"
            }
        }
        lappend lines ".meas tran e$index param='[join $terms +]'"
        incr index
    }
    lappend lines ".meas tran s0 param='e0'"
    for {set i 1} {$i < $index} {incr i} {
        lappend lines ".meas tran s$i param='s[expr {$i - 1}] + e$i'"
    }
    lappend lines ".meas tran $name param='s[expr {$index - 1}]'"
    return $lines
}

# Time that an old and a new row are open together, as ov$index. A row is open
# while rwl is above vdd/2 or rwl_b below it; old and new: {rwl rwl_b}.
proc measure::overlap {index old new after_ns} {
    if {[llength $old] != 2 || [llength $new] != 2} {
        error "overlap $index: each row needs an rwl and an rwl_b node"
    }
    if {![string is double -strict $after_ns]} {
        error "overlap $index: start time '$after_ns' is not a number"
    }
    lassign $old old_rwl old_rwl_b
    lassign $new new_rwl new_rwl_b
    set closed "max(c${index}_n, c${index}_p)"
    set opened "min(n${index}_n, n${index}_p)"
    return [list \
        [measure::crossing c${index}_n $old_rwl vdd/2 fall $after_ns] \
        [measure::crossing c${index}_p $old_rwl_b vdd/2 rise $after_ns] \
        [measure::crossing n${index}_n $new_rwl vdd/2 rise $after_ns] \
        [measure::crossing n${index}_p $new_rwl_b vdd/2 fall $after_ns] \
        ".meas tran ov$index param='max($closed - $opened, 0)'"]
}

# How far a held bit leaves its rail between two times, as d$tag; held is the
# level of the bit, 1 or 0
proc measure::dip {tag node held from_ns to_ns} {
    if {$held ni {0 1}} {
        error "dip $tag: held level '$held' is not 0 or 1"
    }
    foreach time [list $from_ns $to_ns] {
        if {![string is double -strict $time]} {
            error "dip $tag: time '$time' is not a number"
        }
    }
    if {$to_ns <= $from_ns} {
        error "dip $tag: window ends at $to_ns ns, not after its start at $from_ns ns"
    }
    set range "from=[format %.3fn $from_ns] to=[format %.3fn $to_ns]"
    if {$held} {
        return [list ".meas tran m$tag min $node $range" ".meas tran d$tag param='max(vdd - m$tag, 0)'"]
    }
    return [list ".meas tran m$tag max $node $range" ".meas tran d$tag param='max(m$tag, 0)'"]
}
