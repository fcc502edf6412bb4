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
# check. checks: list of {time_ns value label}; node: format taking the bit.
proc measure::wrong_bits {name checks bits node} {
    set lines {}
    set index 0
    foreach check $checks {
        lassign $check time value label
        lappend lines "* $label"
        set terms {}
        for {set b 0} {$b < $bits} {incr b} {
            set probe [format $node $b]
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
