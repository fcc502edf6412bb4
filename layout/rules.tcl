#!/usr/bin/env tclsh
# Latch-up and wide-metal spacing check

set here [file dirname [file normalize [info script]]]
source [file join $here gds.tcl]
source [file join $here region.tcl]

namespace eval rules {
    # drawing layers, from SG13G2 Layout Rules Rev. 0.4, section 2 (Layer Table)
    variable layers {
        Activ 1/0  pSD 14/0  NWell 31/0
        Metal1 8/0  Metal2 10/0  Metal3 30/0  Metal4 50/0  Metal5 67/0
        TopMetal2 134/0
    }

    # SG13G2 Layout Rules Rev. 0.4: M1.e and M1.f in section 5.16 (Metal1),
    # Mn.e and Mn.f in 5.17 (Metal(n=2-5)), TM2.bR in 5.25 (TopMetal2).
    # TM2.bR exempts IND regions, which are not looked for here.
    # name, layer, line wider than (um), run longer than (um), minimum space (um)
    variable spacing_rules {
        m1_e  Metal1    0.30  1.0  0.22
        m1_f  Metal1    10.0  10.0 0.60
        m2_e  Metal2    0.39  1.0  0.24
        m2_f  Metal2    10.0  10.0 0.60
        m3_e  Metal3    0.39  1.0  0.24
        m3_f  Metal3    10.0  10.0 0.60
        m4_e  Metal4    0.39  1.0  0.24
        m4_f  Metal4    10.0  10.0 0.60
        m5_e  Metal5    0.39  1.0  0.24
        m5_f  Metal5    10.0  10.0 0.60
        tm2_br TopMetal2 5.0  50.0 5.0
    }

    # LU.b in section 7.2.2 (Additional Rules for Substrate and NWell Ties), um
    variable tie_reach 20.0

    # distances are resolved to this (um) before they are reported
    variable resolution 0.0005
    variable cell_budget 400000

    variable report_lines 10
}

proc rules::progress {text} {
    puts "rules: $text"
    flush stdout
}

# Convert um to database units, snapping to a whole unit where it is one.
proc rules::to_dbu {value dbu_um} {
    set units [expr {$value / $dbu_um}]
    set whole [expr {round($units)}]
    expr {abs($units - $whole) < 1e-6 ? $whole : $units}
}

# Merge every outline of one layer into a region.
proc rules::layer_region {flat name} {
    variable layers
    set key [dict get $layers $name]
    set shapes [dict get $flat shapes]
    if {![dict exists $shapes $key]} {
        return {}
    }
    set rects {}
    foreach outline [dict get $shapes $key] {
        if {[catch {region::from_outline $outline} pieces]} {
            error "$name ($key): $pieces"
        }
        lappend rects {*}$pieces
    }
    region::normalize $rects
}

proc rules::point_distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {max($x1 - $x, $x - $x2, 0)}]
    set dy [expr {max($y1 - $y, $y - $y2, 0)}]
    expr {hypot($dx, $dy)}
}

# Bound a cell: {bound lower}, where bound is the smallest, over ties, of
# the largest corner distance, and lower is the largest distance from a
# corner to its nearest tie. The farthest point of the cell lies between.
proc rules::cell_bound {x1 y1 x2 y2 ties} {
    set corners [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2]
    set nearest {Inf Inf Inf Inf}
    set bound Inf
    foreach tie $ties {
        set far 0
        set index 0
        foreach {x y} $corners {
            set distance [point_distance $x $y $tie]
            set far [expr {max($far, $distance)}]
            if {$distance < [lindex $nearest $index]} {
                lset nearest $index $distance
            }
            incr index
        }
        set bound [expr {min($bound, $far)}]
    }
    list $bound [tcl::mathfunc::max {*}$nearest]
}

# Find how far the farthest point of a region lies from its nearest tie.
# Cells are halved until their bound is within the resolution of the best
# corner found, or shows them within the limit. Each cell is halved across
# the direction that lowers the bound more, so a ridge midway between two
# ties is followed with thin strips. Cells that straddle the limit are
# split until their bound is within a thousandth of the resolution of the
# best found. Returns {farthest cells}.
proc rules::farthest {rects ties limit tolerance floor budgetVar} {
    upvar 1 $budgetVar budget
    if {![llength $ties]} {
        return [list Inf 0]
    }

    # drop ties that cannot be nearest anywhere in the region
    lassign [region::bbox $rects] bx1 by1 bx2 by2
    set reach Inf
    foreach tie $ties {
        set far 0
        foreach {x y} [list $bx1 $by1 $bx2 $by1 $bx1 $by2 $bx2 $by2] {
            set far [expr {max($far, [point_distance $x $y $tie])}]
        }
        set reach [expr {min($reach, $far)}]
    }
    set near {}
    foreach tie $ties {
        lassign $tie x1 y1 x2 y2
        set dx [expr {max($x1 - $bx2, $bx1 - $x2, 0)}]
        set dy [expr {max($y1 - $by2, $by1 - $y2, 0)}]
        if {hypot($dx, $dy) <= $reach} {
            lappend near $tie
        }
    }

    # bound every rectangle of the region, then split the open cells
    set best 0
    set stack {}
    foreach rect $rects {
        lassign [cell_bound {*}$rect $near] bound lower
        set best [expr {max($best, $lower)}]
        lappend stack [concat $rect $bound]
    }
    set cells [llength $stack]
    while {[llength $stack]} {
        lassign [lindex $stack end] x1 y1 x2 y2 bound
        set stack [lrange $stack 0 end-1]
        if {$bound <= $best + $tolerance && ($bound <= $limit || $best > $limit)} {
            continue
        }
        if {$bound <= $best + $floor} {
            continue
        }

        # try both halvings and keep the one with the lower worse half, then
        # the lower other half; a split along a ridge lowers neither
        set xm [expr {($x1 + $x2) / 2.0}]
        set ym [expr {($y1 + $y2) / 2.0}]
        set choices {}
        foreach halves [list \
                [list [list $x1 $y1 $xm $y2] [list $xm $y1 $x2 $y2]] \
                [list [list $x1 $y1 $x2 $ym] [list $x1 $ym $x2 $y2]]] {
            set bounds {}
            set bounded {}
            foreach half $halves {
                lassign [cell_bound {*}$half $near] half_bound lower
                set best [expr {max($best, $lower)}]
                lappend bounds $half_bound
                lappend bounded [concat $half $half_bound]
            }
            lappend choices [list [tcl::mathfunc::max {*}$bounds] [tcl::mathfunc::min {*}$bounds] $bounded]
        }
        incr cells 4
        if {[incr budget -4] < 0} {
            error "LU.b search did not settle within its cell budget"
        }
        lassign $choices across along
        lassign $across across_worse across_other
        lassign $along along_worse along_other
        if {$across_worse != $along_worse} {
            set pick [expr {$across_worse < $along_worse ? $across : $along}]
        } elseif {$across_other != $along_other} {
            set pick [expr {$across_other < $along_other ? $across : $along}]
        } else {
            set pick [expr {$x2 - $x1 >= $y2 - $y1 ? $across : $along}]
        }
        lappend stack {*}[lindex $pick 2]
    }
    list $best $cells
}

# LU.b. N+Activ is Activ outside pSD and a substrate tie is Activ inside
# pSD, both outside NWell, which is PWell here (section 4.2). The rule asks
# for the space from any portion of N+Activ to a tie, so the distance is
# the straight-line (Euclidean) one from every point of N+Activ to the
# nearest tie, and a corner-to-corner distance counts as drawn.
proc rules::latchup {flat} {
    variable tie_reach
    variable resolution
    variable cell_budget
    variable report_lines
    set dbu [dict get $flat dbu_um]
    set activ [layer_region $flat Activ]
    set psd [layer_region $flat pSD]
    set nwell [layer_region $flat NWell]
    set nplus [region::boolean not [region::boolean not $activ $psd] $nwell]
    set ties [region::boolean not [region::boolean and $activ $psd] $nwell]
    set groups [region::components $nplus]
    progress "LU.b: [llength $groups] N+ regions outside NWell, [llength [region::components $ties]] substrate ties"

    set limit [to_dbu $tie_reach $dbu]
    set tolerance [expr {$resolution / $dbu}]
    set floor [expr {$resolution / $dbu / 1000.0}]
    set budget $cell_budget
    set violations 0
    set worst ""
    set cells 0
    foreach group $groups {
        lassign [farthest $group $ties $limit $tolerance $floor budget] far used
        incr cells $used
        if {$worst eq "" || $far > $worst} {
            set worst $far
        }
        if {$far > $limit} {
            incr violations
            if {$violations <= $report_lines} {
                lassign [region::bbox $group] x1 y1 x2 y2
                progress [format "LU.b: N+ region at (%.3f, %.3f) to (%.3f, %.3f) reaches %s um from a tie" \
                    [expr {$x1 * $dbu}] [expr {$y1 * $dbu}] [expr {$x2 * $dbu}] [expr {$y2 * $dbu}] \
                    [format_um $far $dbu]]
            }
        }
    }
    progress "LU.b: searched $cells cells"
    if {$worst eq ""} {
        set worst none
    }
    dict create violations $violations worst [format_um $worst $dbu]
}

proc rules::format_um {value dbu} {
    if {$value eq "Inf" || $value eq "none"} {
        return [string tolower $value]
    }
    format %.3f [expr {$value * $dbu}]
}

# Facing edges between the wide parts of each region and the edges of the
# other regions, in x only; call it again on transposed regions for y.
# Gaps below window with a run above run are kept as {gap i j x y length}.
proc rules::facing {groups wides run window} {
    set left {}
    set right {}
    set index 0
    foreach group $groups {
        foreach edge [region::vertical_edges $group] {
            lassign $edge x y1 y2 side
            if {$side < 0} {
                lappend left [list $x $y1 $y2 $index]
            } else {
                lappend right [list $x $y1 $y2 $index]
            }
        }
        incr index
    }
    set left [lsort -real -index 0 $left]
    set right [lsort -real -index 0 $right]
    set left_x [lmap edge $left {lindex $edge 0}]
    set right_x [lmap edge $right {lindex $edge 0}]

    set found {}
    set index 0
    foreach wide $wides {
        foreach edge [region::vertical_edges $wide] {
            lassign $edge x0 y1 y2 side
            if {$side > 0} {
                set candidates $left
                set start [lsearch -real -bisect $left_x $x0]
                set stop [lsearch -real -bisect $left_x [expr {$x0 + $window}]]
                set first [expr {$start + 1}]
            } else {
                set candidates $right
                set first [lsearch -real -bisect $right_x [expr {$x0 - $window}]]
                set stop [lsearch -real -bisect $right_x $x0]
                incr first
            }
            for {set k [expr {max($first, 0)}]} {$k <= $stop} {incr k} {
                lassign [lindex $candidates $k] x ya yb other
                if {$other == $index} {
                    continue
                }
                set gap [expr {abs($x - $x0)}]
                if {$gap <= 0 || $gap >= $window} {
                    continue
                }
                set low [expr {max($y1, $ya)}]
                set length [expr {min($y2, $yb) - $low}]
                if {$length > $run} {
                    lappend found [list $gap $index $other [expr {min($x, $x0)}] $low $length]
                }
            }
        }
        incr index
    }
    return $found
}

# Wide-line spacing on one layer. Shapes that touch or overlap are merged
# into one region first, so a line is never its own neighbour and a notch
# within one region is left to the plain space rules. The worst space is
# the smallest one found beside a wide line over a long enough run, up to
# twice the limit, whether it violates or not.
proc rules::wide_spacing {flat name layer width run space} {
    variable report_lines
    set dbu [dict get $flat dbu_um]
    set width [to_dbu $width $dbu]
    set run [to_dbu $run $dbu]
    set space [to_dbu $space $dbu]
    set window [expr {2 * $space}]

    set groups [region::components [layer_region $flat $layer]]
    set wides {}
    set wide_count 0
    foreach group $groups {
        lassign [region::bbox $group] x1 y1 x2 y2
        if {$x2 - $x1 <= $width || $y2 - $y1 <= $width} {
            lappend wides {}
            continue
        }
        set wide [region::wide_parts $group $width]
        lappend wides $wide
        if {[llength $wide]} {
            incr wide_count
        }
    }

    set found {}
    if {$wide_count} {
        foreach item [facing $groups $wides $run $window] {
            lappend found [linsert $item end x]
        }
        set flipped [lmap group $groups {region::normalize [region::transpose $group]}]
        set flipped_wides [lmap wide $wides {region::normalize [region::transpose $wide]}]
        foreach item [facing $flipped $flipped_wides $run $window] {
            lappend found [linsert $item end y]
        }
    }

    # one violation per pair of regions, at its smallest gap
    set worst ""
    set pairs {}
    foreach item [lsort -real -index 0 $found] {
        lassign $item gap i j position low length axis
        if {$worst eq ""} {
            set worst $gap
        }
        set pair [lsort -integer [list $i $j]]
        if {$gap < $space && ![dict exists $pairs $pair]} {
            dict set pairs $pair $item
        }
    }
    set violations [dict size $pairs]
    progress "$name: [llength $groups] $layer regions, $wide_count wider than [format_um $width $dbu] um"
    set shown 0
    dict for {pair item} $pairs {
        if {[incr shown] > $report_lines} {
            break
        }
        lassign $item gap i j position low length axis
        if {$axis eq "x"} {
            set where [format "(%.3f, %.3f)" [expr {$position * $dbu}] [expr {$low * $dbu}]]
        } else {
            set where [format "(%.3f, %.3f)" [expr {$low * $dbu}] [expr {$position * $dbu}]]
        }
        progress "$name: space [format_um $gap $dbu] um over [format_um $length $dbu] um at $where"
    }
    if {$worst eq ""} {
        set worst none
    }
    dict create violations $violations worst [format_um $worst $dbu]
}

# Run every rule on a cell and print its figures. Returns the number of
# violations.
proc rules::check {path top} {
    variable spacing_rules
    set start [clock milliseconds]
    progress "reading $path"
    set flat [gds::load_cell $path $top]
    set count 0
    dict for {key outlines} [dict get $flat shapes] {
        incr count [llength $outlines]
    }
    progress "flattened $top: $count shapes on [dict size [dict get $flat shapes]] layers, database unit [dict get $flat dbu_um] um"

    set total 0
    set result [latchup $flat]
    puts "lu_b.violations = [dict get $result violations]"
    puts "lu_b.worst_um = [dict get $result worst]"
    incr total [dict get $result violations]

    foreach {name layer width run space} $spacing_rules {
        set result [wide_spacing $flat $name $layer $width $run $space]
        puts "$name.violations = [dict get $result violations]"
        puts "$name.worst_space_um = [dict get $result worst]"
        incr total [dict get $result violations]
    }
    progress "done in [expr {[clock milliseconds] - $start}] ms, violations: $total"
    return $total
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: rules.tcl GDS TOPCELL"
        exit 2
    }
    if {[catch {rules::check {*}$argv} total]} {
        puts stderr "rules: $total"
        exit 2
    }
    exit [expr {$total > 0}]
}
