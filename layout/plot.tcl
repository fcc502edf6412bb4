#!/usr/bin/env tclsh
# Layout plot

set here [file dirname [file normalize [info script]]]
source [file join $here gds.tcl]
source [file join $here region.tcl]

namespace eval plot {
    # name, layer, fill colour, opacity; later layers are painted on top
    variable layers {
        NWell   31/0 {225 205 120} 0.35
        Activ    1/0 {40 170 60}   0.55
        GatPoly  5/0 {210 40 40}   0.65
        Cont     6/0 {40 40 40}    0.90
        Metal1   8/0 {50 90 225}   0.40
        Via1    19/0 {20 20 90}    0.90
        Metal2  10/0 {170 70 200}  0.35
        Metal3  30/0 {235 150 30}  0.30
        Metal4  50/0 {90 90 90}    0.22
    }
    variable background {255 255 255}
    variable margin 8
}

proc plot::progress {text} {
    puts "plot: $text"
    flush stdout
}

# Paint a flattened cell into PPM bytes, size pixels along its longer
# side, turned a quarter clockwise if asked. Every layer is blended over the
# ones below it and outlined in a darker shade.
proc plot::ppm {flat size {turn 0}} {
    variable layers
    variable background
    variable margin

    # collect the regions that are drawn
    set shapes [dict get $flat shapes]
    set regions {}
    set all {}
    foreach {name key colour opacity} $layers {
        set rects {}
        if {[dict exists $shapes $key]} {
            foreach outline [dict get $shapes $key] {
                lappend rects {*}[region::from_outline $outline]
            }
        }
        if {$turn} {
            set rects [lmap rect $rects {
                lassign $rect x1 y1 x2 y2
                list $y1 [expr {-$x2}] $y2 [expr {-$x1}]
            }]
        }
        set rects [region::normalize $rects]
        lappend regions $rects
        lappend all {*}$rects
    }
    if {![llength $all]} {
        error "plot: no shapes on the plotted layers"
    }
    lassign [region::bbox $all] xmin ymin xmax ymax
    set scale [expr {double($size - 2 * $margin) / max($xmax - $xmin, $ymax - $ymin)}]
    set width [expr {int(ceil(($xmax - $xmin) * $scale)) + 2 * $margin}]
    set height [expr {int(ceil(($ymax - $ymin) * $scale)) + 2 * $margin}]

    # turn fills and outlines into pixel spans {row1 row2 col1 col2 bit}
    set spans {}
    set bit 1
    foreach rects $regions {
        set edge [expr {$bit << 1}]
        foreach rect $rects {
            lassign [pixels $rect $xmin $ymax $scale] col1 row1 col2 row2
            if {$col2 > $col1 && $row2 > $row1} {
                lappend spans [list $row1 $row2 $col1 $col2 $bit]
            }
        }
        foreach {edges axis} [list [region::vertical_edges $rects] x \
                [region::vertical_edges [region::normalize [region::transpose $rects]]] y] {
            foreach item $edges {
                lassign $item position low high side
                if {$axis eq "x"} {
                    lassign [pixels [list $position $low $position $high] $xmin $ymax $scale] col row1 - row2
                    set col [expr {$side < 0 ? $col : $col - 1}]
                    lappend spans [list $row1 [expr {max($row2, $row1 + 1)}] $col [expr {$col + 1}] $edge]
                } else {
                    lassign [pixels [list $low $position $high $position] $xmin $ymax $scale] col1 row col2 -
                    set row [expr {$side < 0 ? $row - 1 : $row}]
                    lappend spans [list $row [expr {$row + 1}] $col1 [expr {max($col2, $col1 + 1)}] $edge]
                }
            }
        }
        set bit [expr {$bit << 2}]
    }
    set spans [lsort -integer -index 0 $spans]

    # sweep the rows, painting runs of equal layer sets
    set data "P6\n$width $height\n255\n"
    set blank [string repeat [binary format cu3 $background] $width]
    set active {}
    set next 0
    for {set row 0} {$row < $height} {incr row} {
        set active [region::advance $spans next $active $row]
        if {![llength $active]} {
            append data $blank
            continue
        }
        set events {}
        foreach span $active {
            lassign $span - - col1 col2 bit
            lappend events [list [expr {max($col1, 0)}] $bit] [list [expr {min($col2, $width)}] [expr {-$bit}]]
        }
        set events [lsort -integer -index 0 $events]
        set count {}
        set position 0
        set mask 0
        set line ""
        foreach event $events {
            lassign $event col bit
            if {$col > $position} {
                append line [string repeat [colour $mask] [expr {$col - $position}]]
                set position $col
            }
            set key [expr {abs($bit)}]
            dict incr count $key [expr {$bit > 0 ? 1 : -1}]
            if {[dict get $count $key] > 0} {
                set mask [expr {$mask | $key}]
            } else {
                set mask [expr {$mask & ~$key}]
            }
        }
        if {$position < $width} {
            append line [string repeat [colour 0] [expr {$width - $position}]]
        }
        append data $line
    }
    list $data $width $height
}

# Map a rectangle in database units to pixel columns and rows, rows
# counted from the top.
proc plot::pixels {rect xmin ymax scale} {
    variable margin
    lassign $rect x1 y1 x2 y2
    list [expr {round(($x1 - $xmin) * $scale) + $margin}] [expr {round(($ymax - $y2) * $scale) + $margin}] \
        [expr {round(($x2 - $xmin) * $scale) + $margin}] [expr {round(($ymax - $y1) * $scale) + $margin}]
}

# Blend the colours of a layer set into one pixel, cached by mask.
proc plot::colour {mask} {
    variable cache
    variable layers
    variable background
    if {[info exists cache($mask)]} {
        return $cache($mask)
    }
    lassign $background red green blue
    set bit 1
    set outline ""
    foreach {name key fill opacity} $layers {
        if {$mask & $bit} {
            lassign $fill r g b
            set red [expr {(1 - $opacity) * $red + $opacity * $r}]
            set green [expr {(1 - $opacity) * $green + $opacity * $g}]
            set blue [expr {(1 - $opacity) * $blue + $opacity * $b}]
        }
        if {$mask & ($bit << 1)} {
            set outline $fill
        }
        set bit [expr {$bit << 2}]
    }

    # the topmost outline wins, at 60 % of its fill colour
    if {$outline ne ""} {
        lassign $outline r g b
        set red [expr {0.6 * $r}]
        set green [expr {0.6 * $g}]
        set blue [expr {0.6 * $b}]
    }
    set cache($mask) [binary format cu3 [list [expr {round($red)}] [expr {round($green)}] [expr {round($blue)}]]]
}

# Plot a cell of a GDS file into a PNG through pnmtopng.
proc plot::png {path top output size turn} {
    if {[auto_execok pnmtopng] eq ""} {
        error "plot: pnmtopng not found (apt package netpbm)"
    }
    progress "reading $path"
    set flat [gds::load_cell $path $top]
    progress "painting $top at $size pixels along its longer side"
    lassign [ppm $flat $size $turn] data width height
    set ppm [file rootname $output].ppm
    set channel [open $ppm wb]
    puts -nonewline $channel $data
    close $channel
    progress "converting $width x $height pixels to $output"
    exec pnmtopng -compression 9 $ppm > $output
    file delete $ppm
    progress "wrote $output ([file size $output] bytes)"
    return $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set size 1600
    set turn 0
    set names {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            -size {set size [lindex $argv [incr i]]}
            -turn {set turn 1}
            default {lappend names [lindex $argv $i]}
        }
    }
    if {[llength $names] != 3 || ![string is integer -strict $size] || $size < 32} {
        puts stderr "usage: plot.tcl GDS TOPCELL PNG ?-size PIXELS? ?-turn?"
        exit 2
    }
    if {[catch {plot::png {*}$names $size $turn} message]} {
        puts stderr "plot: $message"
        exit 2
    }
}
