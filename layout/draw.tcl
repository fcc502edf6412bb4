# Magic drawing helpers shared by the layout scripts

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib netlist.tcl]

# w and l of drawn devices: pairs of {local name, block file, device}, set
# into the caller's arrays w and l
proc read_sizes {triples} {
    global root
    upvar w w l l
    set pairs {}
    foreach {- file device} $triples { lappend pairs $file $device }
    foreach {name - -} $triples size [netlist::block_sizes [file join $root ip] $pairs] {
        lassign $size w($name) l($name)
    }
}

# Start a drawing in build/layout, removing the script's own earlier cells
proc start_layout {top patterns} {
    global root
    set out [file join $root build layout]
    file mkdir $out
    foreach pattern [concat $top.mag $top.gds $patterns] {
        foreach old [glob -nocomplain -directory $out $pattern] { file delete $old }
    }
    cd $out
    puts "$top: writing $out"
    return $out
}

# snap to the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# poly contact; the Metal1 end cap runs along dir (h or v)
proc polycontact {x y dir} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    if {$dir eq "h"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }
}

# Via cut with its end caps along dir; the lower metal's side enclosure is given
proc via_with_caps {cut lower upper side x y dir} {
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$dir eq "h"} {
        rect $lower [expr {$x - 0.145}] [expr {$y - $side}] [expr {$x + 0.145}] [expr {$y + $side}]
        rect $upper [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    } else {
        rect $lower [expr {$x - $side}] [expr {$y - 0.145}] [expr {$x + $side}] [expr {$y + 0.145}]
        rect $upper [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    }
}

proc via1 {x y dir} { via_with_caps via1 m1 m2 0.105 $x $y $dir }
proc via2 {x y dir} { via_with_caps via2 m2 m3 0.1 $x $y $dir }
proc via3 {x y dir} { via_with_caps via3 m3 m4 0.1 $x $y $dir }

# Via1 and Via2 stacked on a Metal2 pad of the least area
proc stack {x y} {
    via1 $x $y h
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via2 $x $y h
}

# Draw one device with the kit's generator in a cell of its own, centred on
# its gate, and return the distance from the gate centre to a contact centre.
# Extra generator settings (nf, for one) may follow.
proc device {name kind width length args} {
    load $name
    set type [expr {$kind eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] \
        [list w $width l $length guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0] $args]
    save $name
    set channel [open $name.mag]
    set text [read $channel]
    close $channel
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> up down]} {
        set unit [expr {0.01 * $up / $down}]
    }
    regexp {<< [np]diffc >>\s+rect (-?\d+) -?\d+ (-?\d+)} $text -> x1 x2
    return [expr {abs($x1 + $x2) / 2.0 * $unit}]
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [g $x] [g $y]
}

# a small label at a point
proc tag {name layer x y} {
    box values [g [expr {$x - 0.01}]] [g [expr {$y - 0.01}]] [g [expr {$x + 0.01}]] [g [expr {$y + 0.01}]]
    label $name c $layer
}

# Save the top cell, print its size and write its GDS
proc finish_layout {top} {
    save $top
    select top cell
    puts [format "$top: %.3f x %.3f um" {*}[box size]]
    gds write $top.gds
    puts "$top: wrote [file join [pwd] $top.gds]"
}
