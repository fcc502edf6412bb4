# sram16x16 floorplan

namespace eval floorplan {
    variable words 16
    variable bits 16
    variable abits 4

    # drawn leaves, um; the top-level script checks each against its drawing
    variable row_pitch 3.02
    variable column_pitch 6.015
    variable column_left -1.505
    variable column_foot -5.25
    variable column_foot_metal -4.95
    variable column_rd_n -2.255
    variable rowdec_width 18.595
    variable write_height 12.41
    variable widths {addr_buf 8.40 strobe_rd 8.40 strobe_wr 9.60}

    # spacing
    variable gap 1.0
    variable bus_pitch 0.5
    variable bus_margin 0.5

    # bus lines from left to right
    variable bus {a_n0 a0 a_n1 a1 a_n2 a2 a_n3 a3 wr_i rd_i rd_n}

    # Left block, right-aligned at left_width: cell, lowest row, input pin,
    # and each output with its track. strobe_rd spans rows 10 and 11, so it
    # starts on an even row and is placed as drawn.
    variable left_width 9.60
    variable left {
        addr_buf 15 addr0 {a_n0 0.80 a0 2.15}
        addr_buf 14 addr1 {a_n1 0.80 a1 2.15}
        addr_buf 13 addr2 {a_n2 0.80 a2 2.15}
        addr_buf 12 addr3 {a_n3 0.80 a3 2.15}
        strobe_rd 10 rd {rd_n 0.80 rd_i 2.15}
        strobe_wr 9 wr {wr_i 2.15}
    }
    variable input_track 1.25

    # row decoder inputs and their tracks
    variable rowdec_inputs {a0 0.30 a1 0.71 a2 1.12 a3 1.53 wr_i 1.94 rd_i 2.35 rd_n 2.76}

    # wire estimate of the schematic top level, fF/um
    variable wire_cap 0.15

    # Abutted columns: each column's rbl runs 0.63 um from the next column's
    # wbl on Metal2, which a column extracted alone cannot see. The whole
    # macro's extraction gives 3.71 fF between them, fF.
    variable neighbour_coupling 3.71
}

# y of a track of row r, for cells drawn for an even row and mirrored in odd rows
proc floorplan::row_y {r y} {
    variable row_pitch
    if {$r % 2 == 0} {
        return [expr {$r * $row_pitch + $y}]
    }
    return [expr {($r + 1) * $row_pitch - $y}]
}

# Origins and edges, with the write drivers' foot at y = 0 and the left
# block's edge at x = 0
proc floorplan::bus_x {net} {
    variable left_width
    variable bus_pitch
    variable bus_margin
    variable bus
    set index [lsearch -exact $bus $net]
    if {$index < 0} {
        error "no bus line $net"
    }
    return [expr {$left_width + $bus_margin + $index * $bus_pitch}]
}

proc floorplan::rowdec_x {} {
    variable bus
    variable bus_pitch
    variable bus_margin
    return [expr {[bus_x [lindex $bus end]] + $bus_margin}]
}

proc floorplan::column_x {c} {
    variable rowdec_width
    variable gap
    variable column_left
    variable column_pitch
    return [expr {[rowdec_x] + $rowdec_width + $gap - $column_left + $c * $column_pitch}]
}

# y of row 0's lower edge
proc floorplan::array_y {} {
    variable write_height
    variable gap
    variable column_foot
    return [expr {$write_height + $gap - $column_foot}]
}

# The input that row r's decoder takes for address bit k
proc floorplan::row_input {r k} {
    return [expr {(($r >> $k) & 1) ? "a$k" : "a_n$k"}]
}

# Straight segments of every top-level wire between drawn leaves, as
# {net layer x1 y1 x2 y2}; columns and rows are in the macro's coordinates
proc floorplan::segments {} {
    variable words
    variable bits
    variable abits
    variable left
    variable left_width
    variable input_track
    variable rowdec_inputs
    variable gap
    variable column_foot
    variable column_foot_metal
    variable column_rd_n
    variable column_left
    variable write_height
    set segments {}
    set y0 [array_y]
    set x_rowdec [rowdec_x]

    # left block inputs on Metal3 from the macro's edge, outputs on Metal1
    # to their bus lines
    set taps {}
    foreach {cell r pin outputs} $left {
        set y [expr {$y0 + [row_y $r $input_track]}]
        lappend segments [list $pin m3 0 $y [expr {$left_width - [dict get $floorplan::widths $cell]}] $y]
        foreach {net track} $outputs {
            set y [expr {$y0 + [row_y $r $track]}]
            lappend segments [list $net m1 $left_width $y [bus_x $net] $y]
            dict lappend taps $net $y
        }
    }

    # row decoder inputs on Metal3 from their bus lines
    for {set r 0} {$r < $words} {incr r} {
        foreach {pin track} $rowdec_inputs {
            set net [expr {$pin in {wr_i rd_i rd_n} ? $pin : [row_input $r [string index $pin 1]]}]
            set y [expr {$y0 + [row_y $r $track]}]
            lappend segments [list $net m3 [bus_x $net] $y $x_rowdec $y]
            dict lappend taps $net $y
        }
    }

    # rd_n down the bus and along the foot to column 0
    set y_foot [expr {$y0 + $column_rd_n}]
    dict lappend taps rd_n $y_foot
    lappend segments [list rd_n m3 [bus_x rd_n] $y_foot [expr {[column_x 0] + $column_left}] $y_foot]

    # bus lines on Metal2 between their outermost taps
    dict for {net ys} $taps {
        set x [bus_x $net]
        lappend segments [list $net m2 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]]
    }

    # row lines across the gap to the columns
    set x_gap [expr {$x_rowdec + $floorplan::rowdec_width}]
    for {set r 0} {$r < $words} {incr r} {
        foreach {line track} {wwl 0.44 rwl 0.89 rwl_b 1.62} {
            set y [expr {$y0 + [row_y $r $track]}]
            lappend segments [list $line$r m3 $x_gap $y [expr {$x_gap + $gap}] $y]
        }
    }

    # bit lines across the gap, bit_out down over the write drivers
    set y_metal [expr {$y0 + $column_foot_metal}]
    for {set c 0} {$c < $bits} {incr c} {
        set x [column_x $c]
        foreach {net offset} {wbl -1.30 wbl_b 1.30} {
            lappend segments [list $net$c m2 [expr {$x + $offset}] $write_height [expr {$x + $offset}] $y_metal]
        }
        lappend segments [list bit_out$c m3 [expr {$x - 0.41}] 0 [expr {$x - 0.41}] $y_metal]
    }
    return $segments
}

# Length in um of each net's top-level wire
proc floorplan::wire_lengths {} {
    set lengths {}
    foreach segment [segments] {
        lassign $segment net layer x1 y1 x2 y2
        dict set lengths $net [expr {([dict exists $lengths $net] ? [dict get $lengths $net] : 0.0)
            + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    return $lengths
}

# Instances of the wire estimates (ip/wires.spi) on the nets of a schematic
# macro or decoder: top and decoder prefix the nets of the top level and of
# the decoder, bit_outs names the output node of each column to load, and
# rows the rows whose lines to load (every row when empty)
proc floorplan::wire_lines {top decoder ground {bit_outs {}} {rows {}}} {
    variable bus
    variable words
    set nodes {}
    foreach net $bus {
        lappend nodes [expr {[string match a* $net] ? "$decoder$net" : "$top$net"}]
    }
    if {[llength $rows] == 0} {
        for {set r 0} {$r < $words} {incr r} { lappend rows $r }
    }
    set lines [list "* top-level wires between the drawn blocks"]
    lappend lines "xw_bus [join $nodes { }] $ground decoder_wires"
    foreach r $rows {
        lappend lines "xw_row$r ${top}wwl$r ${top}rwl$r ${top}rwl_b$r $ground row_wires"
    }
    set c 0
    foreach bit_out $bit_outs {
        lappend lines "xw_bit$c ${top}wbl$c ${top}wbl_b$c $bit_out $ground bit_wires"
        if {$c > 0} {
            lappend lines "xw_next[expr {$c - 1}] ${top}xcol[expr {$c - 1}].rbl ${top}wbl$c column_neighbour"
        }
        incr c
    }
    return $lines
}
