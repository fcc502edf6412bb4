# Logical-effort path sizing

namespace eval logical_effort {
    namespace export path_effort stage_effort input_cap path_delay back_size size_path
}

proc logical_effort::positive {name value} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "logical effort: $name must be a positive number, got \"$value\""
    }
}

# F = G B H
proc logical_effort::path_effort {G B H} {
    foreach name {G B H} { positive $name [set $name] }
    return [expr {double($G) * $B * $H}]
}

# f = F^(1/N)
proc logical_effort::stage_effort {F N} {
    positive F $F
    if {![string is integer -strict $N] || $N < 1} {
        error "logical effort: N must be a whole number of stages, got \"$N\""
    }
    return [expr {pow(double($F), 1.0 / $N)}]
}

# C_in = C_out g / f
proc logical_effort::input_cap {c_out g f} {
    foreach name {c_out g f} { positive $name [set $name] }
    return [expr {double($c_out) * $g / $f}]
}

# D = N f + P
proc logical_effort::path_delay {N f P} {
    stage_effort 1 $N
    positive f $f
    if {![string is double -strict $P] || $P < 0} {
        error "logical effort: P must be zero or positive, got \"$P\""
    }
    return [expr {$N * double($f) + $P}]
}

# Read one stage. Keys: g (logical effort), copies (equal gates driven on the
# path, the on-path one among them), off (fixed capacitance at the output).
proc logical_effort::stage_fields {stage} {
    set fields [dict merge {g 1 copies 1 off 0} $stage]
    foreach key [dict keys $fields] {
        if {$key ni {g copies off p}} {
            error "logical effort: unknown stage key \"$key\""
        }
    }
    positive g [dict get $fields g]
    if {![string is double -strict [dict get $fields copies]] || [dict get $fields copies] < 1} {
        error "logical effort: copies must be at least 1, got \"[dict get $fields copies]\""
    }
    if {![string is double -strict [dict get $fields off]] || [dict get $fields off] < 0} {
        error "logical effort: off must be zero or positive, got \"[dict get $fields off]\""
    }
    return $fields
}

# Size every stage back from the load at stage effort f; returns the input
# capacitance of each stage, first stage first.
proc logical_effort::back_size {stages c_load f} {
    positive c_load $c_load
    positive f $f
    set caps {}
    set next $c_load
    foreach stage [lreverse $stages] {
        set fields [stage_fields $stage]
        set c_out [expr {double([dict get $fields copies]) * $next + [dict get $fields off]}]
        set next [input_cap $c_out [dict get $fields g] $f]
        set caps [linsert $caps 0 $next]
    }
    return $caps
}

# Size a path from a fixed input capacitance to a fixed load. The branching
# B depends on the sizes it sets wherever a stage carries a fixed off-path
# load, so f is found by bisection until back-sizing returns c_in; then every
# stage bears the same effort and f = (G B H)^(1/N) holds.
proc logical_effort::size_path {c_in stages c_load} {
    positive c_in $c_in
    positive c_load $c_load
    set N [llength $stages]
    if {$N < 1} {
        error "logical effort: a path needs at least one stage"
    }

    # bracket f on a log scale
    set low [expr {log(1e-6)}]
    set high [expr {log(1e6)}]
    if {[lindex [back_size $stages $c_load [expr {exp($low)}]] 0] < $c_in
            || [lindex [back_size $stages $c_load [expr {exp($high)}]] 0] > $c_in} {
        error "logical effort: no stage effort between 1e-6 and 1e6 fits this path"
    }

    # bisect; the first input falls as f rises
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [back_size $stages $c_load [expr {exp($middle)}]] 0] > $c_in} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set f [expr {exp(($low + $high) / 2.0)}]
    set caps [back_size $stages $c_load $f]

    # collect G, B and the parasitic delay
    set G 1.0
    set B 1.0
    set P 0.0
    set branches {}
    for {set i 0} {$i < $N} {incr i} {
        set fields [stage_fields [lindex $stages $i]]
        set on [expr {$i + 1 < $N ? [lindex $caps [expr {$i + 1}]] : $c_load}]
        set b [expr {(double([dict get $fields copies]) * $on + [dict get $fields off]) / $on}]
        lappend branches $b
        set G [expr {$G * [dict get $fields g]}]
        set B [expr {$B * $b}]
        if {[dict exists $fields p]} {
            set P [expr {$P + [dict get $fields p]}]
        }
    }
    set H [expr {double($c_load) / $c_in}]
    set F [path_effort $G $B $H]

    # check the closed form against the bisection
    if {abs([stage_effort $F $N] - $f) > 1e-9 * $f} {
        error "logical effort: stage effort $f does not match F^(1/N) = [stage_effort $F $N]"
    }
    return [dict create F $F G $G B $B H $H N $N f $f caps $caps branches $branches \
        delay [path_delay $N $f $P]]
}
