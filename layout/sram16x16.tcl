# sram16x16 macro layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join $root layout floorplan.tcl]
namespace eval floorplan {
    namespace export *
}
namespace import floorplan::*

set words $floorplan::words
set bits $floorplan::bits
set pitch $floorplan::row_pitch
set y0 [array_y]
set x_rowdec [rowdec_x]
set x_gap [expr {$x_rowdec + $floorplan::rowdec_width}]
set top [expr {$y0 + $words * $pitch}]

# stripe width, wide enough for the wide-metal rules
set stripe 1.20

# Label positions of a drawn leaf in um, from its .mag, as a dict name -> {x y}
proc leaf_labels {cell} {
    set text [files::read_text $cell.mag]
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> up down]} {
        set unit [expr {0.01 * $up / $down}]
    }
    set labels {}
    foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set labels $name [list [expr {($x1 + $x2) / 2.0 * $unit}] [expr {($y1 + $y2) / 2.0 * $unit}]]
    }
    return $labels
}

# Stop when a leaf's pin is not where the floorplan puts it
proc expect_pin {cell pin x y} {
    set labels [leaf_labels $cell]
    if {![dict exists $labels $pin]} {
        error "$cell: no label $pin"
    }
    lassign [dict get $labels $pin] found_x found_y
    if {abs($found_x - $x) > 0.11 || abs($found_y - $y) > 0.11} {
        error [format "%s: pin %s at %.3f, %.3f, where layout/floorplan.tcl expects %.3f, %.3f" \
            $cell $pin $found_x $found_y $x $y]
    }
}

start_layout sram16x16 {sram16x16.lef}

# leaves, drawn by their own scripts
foreach {cell pin x y} [list \
    rowdec wwl $floorplan::rowdec_width 0.44 \
    rowdec a0 0 0.30 \
    rowdec rd_n 0 2.76 \
    write_drv bit_in 0.65 0 \
    write_drv wbl -1.30 $floorplan::write_height \
    addr_buf a 8.40 2.15 \
    strobe_rd rd_i 8.40 2.15 \
    strobe_wr wr_i 9.60 2.15 \
    column rd_n $floorplan::column_left $floorplan::column_rd_n] {
    expect_pin $cell $pin $x $y
}
foreach {cell width} $floorplan::widths {
    foreach pin {addr rd wr} {
        if {[dict exists [leaf_labels $cell] $pin]} {
            expect_pin $cell $pin 0 $floorplan::input_track
        }
    }
}

load sram16x16

# Place a leaf in row r, mirrored in odd rows as the column's cells are
proc place_row {cell name x r} {
    global y0 pitch
    if {$r % 2 == 0} {
        place $cell $x [expr {$y0 + $r * $pitch}]
    } else {
        place $cell $x [expr {$y0 + ($r + 1) * $pitch}] v
    }
    identify $name
}

# columns over their write drivers
for {set c 0} {$c < $bits} {incr c} {
    place column [column_x $c] $y0
    identify xcol$c
    place write_drv [column_x $c] 0
    identify xwd$c
}

# row decoders
for {set r 0} {$r < $words} {incr r} {
    place_row rowdec xrd$r $x_rowdec $r
}

# left block, right-aligned
set index 0
foreach {cell r pin outputs} $floorplan::left {
    set name [dict get {addr_buf xab strobe_rd xsrd strobe_wr xswr} $cell]
    if {$cell eq "addr_buf"} {
        append name $index
        incr index
    }
    place_row $cell $name [expr {$floorplan::left_width - [dict get $floorplan::widths $cell]}] $r
}

# Straight wires of the floorplan, 0.2 um wide
foreach segment [segments] {
    lassign $segment net layer x1 y1 x2 y2
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2)}] [expr {$y1 - 0.1}] [expr {max($x1, $x2)}] [expr {$y1 + 0.1}]
    } else {
        rect $layer [expr {$x1 - 0.1}] [expr {min($y1, $y2)}] [expr {$x1 + 0.1}] [expr {max($y1, $y2)}]
    }
}

# left block outputs onto their bus lines, each via's y kept by net
set pads {}
foreach {cell r pin outputs} $floorplan::left {
    foreach {net track} $outputs {
        set y [expr {$y0 + [row_y $r $track]}]
        via1 [bus_x $net] $y h
        dict lappend pads $net $y
    }
}

# Row decoder inputs onto their bus lines. Each row takes a or a_n of every
# address bit, as its decoder netlist does.
for {set r 0} {$r < $words} {incr r} {
    foreach {pin track} $floorplan::rowdec_inputs {
        set net [expr {$pin in {wr_i rd_i rd_n} ? $pin : [row_input $r [string index $pin 1]]}]
        set y [expr {$y0 + [row_y $r $track]}]
        via2 [bus_x $net] $y h
        dict lappend pads $net $y
    }
}

# Two via pads on one bus line closer than a space apart (strobe_wr's wr_i
# output and row 9's wr_i input, 0.21 um) would leave a notch between
# them on Metal2 (M2.b), so such pairs get one pad across both.
dict for {net ys} $pads {
    set ys [lsort -real $ys]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 0.2 + 0.21} {
            set x [bus_x $net]
            rect m2 [expr {$x - 0.145}] [expr {$a - 0.1}] [expr {$x + 0.145}] [expr {$b + 0.1}]
        }
    }
}

# rd_n from its bus line onto the foot
via2 [bus_x rd_n] [expr {$y0 + $floorplan::column_rd_n}] h

# bit_out from the column's foot onto Metal3
set y_bit_out [expr {$y0 + $floorplan::column_foot_metal + 0.3}]
for {set c 0} {$c < $bits} {incr c} {
    set x [expr {[column_x $c] - 0.41}]
    rect m3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $y_bit_out
    via2 $x $y_bit_out v
}

# Supply rails across the bus and the gap, every row boundary; even
# boundaries carry vss and odd ones vdd
for {set b 0} {$b <= $words} {incr b} {
    set y [expr {$y0 + $b * $pitch}]
    rect m1 $x_gap [expr {$y - 0.15}] [expr {$x_gap + $floorplan::gap}] [expr {$y + 0.15}]
}
foreach {cell r pin outputs} $floorplan::left {
    set rows [expr {$cell eq "strobe_rd" ? 2 : 1}]
    for {set b $r} {$b <= $r + $rows} {incr b} {
        set y [expr {$y0 + $b * $pitch}]
        rect m1 [expr {$floorplan::left_width - [dict get $floorplan::widths $cell]}] [expr {$y - 0.15}] \
            $x_rowdec [expr {$y + 0.15}]
    }
}

# Supply lines of the write drivers up to the columns' feet, and Metal4
# stripes over every column, tied to its lines where the column leaves
# Metal3 free, between the rwl_b lines of each pair of rows. The Metal3
# pad is stretched along the line to the least Metal3 area.
set y_foot_metal [expr {$y0 + $floorplan::column_foot_metal}]
for {set c 0} {$c < $bits} {incr c} {
    foreach offset {0 1.755} {
        set x [expr {[column_x $c] + $offset}]
        rect m2 [expr {$x - 0.1}] $floorplan::write_height [expr {$x + 0.1}] $y_foot_metal
        rect m4 [expr {$x - $stripe / 2}] 0 [expr {$x + $stripe / 2}] $top
        for {set pair 0} {$pair < $words / 2} {incr pair} {
            set y [expr {$y0 + (2 * $pair + 1) * $pitch}]
            via2 $x $y v
            via3 $x $y v
            rect m3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        }
    }
}

# Port labels on metal at the macro's edge
proc pin {name layer x1 y1 x2 y2 {use ""}} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
    port make
    if {$use ne ""} {
        # by name: a vss stripe's box also holds its column's bit_out label
        port $name use $use
    }
}

foreach {cell r pin outputs} $floorplan::left {
    set y [expr {$y0 + [row_y $r $floorplan::input_track]}]
    pin $pin m3 0 [expr {$y - 0.1}] 0.4 [expr {$y + 0.1}]
    port class input
}
for {set c 0} {$c < $bits} {incr c} {
    set x [column_x $c]
    pin bit_in$c m2 [expr {$x + 0.55}] 0 [expr {$x + 0.75}] 0.4
    port class input
    pin bit_out$c m3 [expr {$x - 0.51}] 0 [expr {$x - 0.31}] 0.4
    port class output
    pin vss m4 [expr {$x - $stripe / 2}] 0 [expr {$x + $stripe / 2}] $top ground
    pin vdd m4 [expr {$x + 1.755 - $stripe / 2}] 0 [expr {$x + 1.755 + $stripe / 2}] $top power
}

finish_layout sram16x16
lef write sram16x16.lef -hide
puts "sram16x16: wrote [file join [pwd] sram16x16.lef]"
quit -noprompt
