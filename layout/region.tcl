# Rectilinear regions as rectangle lists

# A region is a list of rectangles {x1 y1 x2 y2} with x1 < x2 and y1 < y2.
# The results of boolean below are disjoint horizontal slabs: within a slab
# no two rectangles touch, so each side of a rectangle that faces left or
# right lies on the region's boundary.
namespace eval region {}

# Decompose a closed rectilinear outline (flat x y list) into rectangles by
# the non-zero winding rule.
proc region::from_outline {outline} {
    set count [expr {[llength $outline] / 2}]
    if {$count < 3} {
        error "region: outline with $count points"
    }
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set x1 [lindex $outline [expr {2*$i}]]
        set y1 [lindex $outline [expr {2*$i + 1}]]
        set x2 [lindex $outline [expr {2*$j}]]
        set y2 [lindex $outline [expr {2*$j + 1}]]
        if {$x1 != $x2 && $y1 != $y2} {
            error "region: outline is not rectilinear at ($x1, $y1) to ($x2, $y2)"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1,$y2)}] [expr {max($y1,$y2)}] [expr {$y2 > $y1 ? 1 : -1}]]
        }
        lappend ys $y1
    }
    set ys [lsort -real -unique $ys]

    set rects {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys [expr {$k + 1}]]
        set crossings {}
        foreach edge $edges {
            lassign $edge x ya yb direction
            if {$ya <= $low && $yb >= $high} {
                lappend crossings [list $x $direction]
            }
        }
        set winding 0
        set start ""
        foreach crossing [lsort -real -index 0 $crossings] {
            lassign $crossing x direction
            set before $winding
            incr winding $direction
            if {$before == 0 && $winding != 0} {
                set start $x
            } elseif {$before != 0 && $winding == 0 && $x > $start} {
                lappend rects [list $start $low $x $high]
            }
        }
    }
    return [normalize $rects]
}

# Merge a rectangle list into disjoint slabs.
proc region::normalize {rects} {
    boolean or $rects {}
}

# Step a sweep to position: keep the active intervals {start end ...} that end
# after it and add those of the start-sorted items that begin by it. The
# variable nextVar holds the index of the first item not yet added.
proc region::advance {items nextVar active position} {
    upvar 1 $nextVar next
    set kept {}
    foreach item $active {
        if {[lindex $item 1] > $position} {
            lappend kept $item
        }
    }
    set total [llength $items]
    while {$next < $total && [lindex $items $next 0] <= $position} {
        if {[lindex $items $next 1] > $position} {
            lappend kept [lindex $items $next]
        }
        incr next
    }
    return $kept
}

# Combine two regions: op is or, and, or not (a and not b).
proc region::boolean {op a b} {
    set items {}
    set ys {}
    foreach rect $a {
        lassign $rect x1 y1 x2 y2
        if {$x2 > $x1 && $y2 > $y1} {
            lappend items [list $y1 $y2 $x1 $x2 0]
            lappend ys $y1 $y2
        }
    }
    foreach rect $b {
        lassign $rect x1 y1 x2 y2
        if {$x2 > $x1 && $y2 > $y1} {
            lappend items [list $y1 $y2 $x1 $x2 1]
            lappend ys $y1 $y2
        }
    }
    set items [lsort -real -index 0 $items]
    set ys [lsort -real -unique $ys]
    set test [dict get {or {$ca || $cb} and {$ca && $cb} not {$ca && !$cb}} $op]

    set result {}
    set open {}
    set previous {}
    set next 0
    set active {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys [expr {$k + 1}]]

        # update the rectangles that span this slab
        set active [advance $items next $active $low]

        # sweep the slab in x
        set events {}
        foreach item $active {
            lassign $item y1 y2 x1 x2 tag
            lappend events [list $x1 1 $tag] [list $x2 -1 $tag]
        }
        set events [lsort -real -index 0 $events]
        set intervals {}
        set count(0) 0
        set count(1) 0
        set inside 0
        set start ""
        set index 0
        set last [llength $events]
        while {$index < $last} {
            set x [lindex $events $index 0]
            while {$index < $last && [lindex $events $index 0] == $x} {
                incr count([lindex $events $index 2]) [lindex $events $index 1]
                incr index
            }
            set ca [expr {$count(0) > 0}]
            set cb [expr {$count(1) > 0}]
            set now [expr $test]
            if {$now && !$inside} {
                set start $x
            } elseif {!$now && $inside} {
                lappend intervals $start $x
            }
            set inside $now
        }

        # extend the open slabs or close them
        if {$intervals eq $previous} {
            continue
        }
        foreach {x1 x2 y1} $open {
            lappend result [list $x1 $y1 $x2 $low]
        }
        set open {}
        foreach {x1 x2} $intervals {
            lappend open $x1 $x2 $low
        }
        set previous $intervals
    }
    if {[llength $open]} {
        set top [lindex $ys end]
        foreach {x1 x2 y1} $open {
            lappend result [list $x1 $y1 $x2 $top]
        }
    }
    return $result
}

# Grow every rectangle by dx and dy on each side.
proc region::grow {rects dx {dy ""}} {
    if {$dy eq ""} {
        set dy $dx
    }
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend result [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return [normalize $result]
}

proc region::bbox {rects} {
    if {![llength $rects]} {
        return {}
    }
    lassign [lindex $rects 0] xmin ymin xmax ymax
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set xmin [expr {min($xmin, $x1)}]
        set ymin [expr {min($ymin, $y1)}]
        set xmax [expr {max($xmax, $x2)}]
        set ymax [expr {max($ymax, $y2)}]
    }
    list $xmin $ymin $xmax $ymax
}

# Shrink a region by d on every side: a point stays when the square of
# half-size d around it lies in the region. A part exactly 2 d wide goes.
proc region::shrink {rects d} {
    set box [bbox $rects]
    if {![llength $box]} {
        return {}
    }
    lassign $box x1 y1 x2 y2
    set margin [expr {$d + 1}]
    set frame [list [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]]
    set outside [boolean not $frame $rects]
    boolean not $rects [grow $outside $d]
}

# Keep the parts of a region wider than width in both directions.
proc region::wide_parts {rects width} {
    set half [expr {$width / 2.0}]
    set core [shrink $rects $half]
    if {![llength $core]} {
        return {}
    }
    boolean and [grow $core $half] $rects
}

# Split a region into groups of rectangles that touch or overlap.
proc region::components {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    set order [lsort -real -index 0 -indices $rects]
    set active {}
    foreach i $order {
        lassign [lindex $rects $i] x1 y1 x2 y2
        set kept {}
        foreach j $active {
            lassign [lindex $rects $j] u1 v1 u2 v2
            if {$u2 < $x1} {
                continue
            }
            lappend kept $j
            if {$v1 <= $y2 && $y1 <= $v2} {
                set root_i [find_root parent $i]
                set root_j [find_root parent $j]
                if {$root_i != $root_j} {
                    set parent($root_i) $root_j
                }
            }
        }
        lappend kept $i
        set active $kept
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find_root parent $i] [lindex $rects $i]
    }
    dict values $groups
}

proc region::find_root {parentVar i} {
    upvar 1 $parentVar parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

# List the vertical boundary edges of a slab region as {x y1 y2 side},
# where side is -1 for an edge with the region on its right and 1 for one
# with the region on its left. Collinear edges that meet are joined.
proc region::vertical_edges {rects} {
    set edges {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend edges [list -1 $x1 $y1 $y2] [list 1 $x2 $y1 $y2]
    }
    set edges [lsort -real -index 2 $edges]
    set edges [lsort -real -index 1 $edges]
    set edges [lsort -integer -index 0 $edges]
    set result {}
    set current {}
    foreach edge $edges {
        lassign $edge side x y1 y2
        if {[llength $current]} {
            lassign $current cside cx cy1 cy2
            if {$cside == $side && $cx == $x && $y1 <= $cy2} {
                set current [list $side $x $cy1 [expr {max($cy2, $y2)}]]
                continue
            }
            lappend result [list $cx $cy1 $cy2 $cside]
        }
        set current $edge
    }
    if {[llength $current]} {
        lassign $current cside cx cy1 cy2
        lappend result [list $cx $cy1 $cy2 $cside]
    }
    return $result
}

# Swap x and y.
proc region::transpose {rects} {
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend result [list $y1 $x1 $y2 $x2]
    }
    return $result
}

proc region::area {rects} {
    set total 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set total [expr {$total + ($x2 - $x1) * ($y2 - $y1)}]
    }
    return $total
}
