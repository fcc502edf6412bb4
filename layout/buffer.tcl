# Row buffer helpers of the address and strobe buffers

# Row: vss rail at y = 0, vdd rail on top. The n band starts 0.30 um above
# the ties' pSD (pSD.j), the p band ends where its pSD stays 0.03 um off the
# n ties (pSD.i, pSD.d1), and the gap between them holds the NWell edge
# 0.31 um from both (NW.c, NW.d). The band heights split the 1.44 um left
# between n and p for the narrowest cell at the present sizes.
set row_h 3.02
set n_bot 0.48
set p_lim [expr {$row_h - 0.48}]
set gap 0.62

# Fold a device into the fewest fingers that fit its band. The generator
# draws finger widths on a 10 nm grid, so the fingers must also sum to within
# 0.5 % of the netlist's width, which keeps LVS (1 %) clear.
proc fold {dev kind width band} {
    global prefix l nf wf dc pitch
    set n [expr {int(ceil($width / $band - 1e-6))}]
    while {1} {
        set finger [expr {round(100 * $width / $n) / 100.0}]
        if {$finger <= $band + 1e-6 && abs($n * $finger - $width) <= 0.005 * $width} {
            break
        }
        incr n
    }
    set nf($dev) $n
    set wf($dev) $finger
    set dc($dev) [device $prefix$dev $kind $finger $l($dev) nf $n]
    set pitch($dev) [expr {2.0 * $dc($dev) / $n}]
    puts [format "%s%s: %d fingers of %.2f um, %.3f um for %.3f um" \
        $prefix $dev $n $finger [expr {$n * $finger}] $width]
}

# Inverter with its first sources at x: sources strapped to the rails, gates
# joined by a poly bar in the gap with the input contact at its left end, and
# drains joined by a Metal1 bus over the bar. Returns the x of its last contact.
proc inverter {x n p} {
    global prefix row_h n_top p_bot y_g l nf wf pitch dc
    set y_c($n) [expr {$n_top - $wf($n) / 2}]
    set y_c($p) [expr {$p_bot + $wf($p) / 2}]
    set rail($n) 0
    set rail($p) $row_h
    set last 0
    set bar_end 0
    foreach dev [list $n $p] {
        place $prefix$dev [expr {$x + $dc($dev)}] $y_c($dev)
        for {set k 0} {$k <= $nf($dev)} {incr k} {
            set xc [expr {$x + $k * $pitch($dev)}]
            set end [expr {$k % 2 ? $y_g : $rail($dev)}]
            rect m1 [expr {$xc - 0.08}] [expr {min($y_c($dev), $end)}] [expr {$xc + 0.08}] [expr {max($y_c($dev), $end)}]
            if {$k % 2} { set drain $xc }
        }
        set last [expr {max($last, $x + $nf($dev) * $pitch($dev))}]
        set last_drain($dev) $drain
        set bar_end [expr {max($bar_end, $x + ($nf($dev) - 0.5) * $pitch($dev) + $l($dev) / 2)}]
    }

    # join the gates and draw the input contact
    rect poly [expr {$x - 0.06}] [expr {$n_top + 0.07}] $bar_end [expr {$p_bot - 0.07}]
    polycontact [expr {$x + 0.09}] $y_g h

    # join the drains
    set first [expr {$x + min($pitch($n), $pitch($p))}]
    rect m1 [expr {$first - 0.08}] [expr {$y_g - 0.1}] \
        [expr {max($last_drain($n), $last_drain($p)) + 0.08}] [expr {$y_g + 0.1}]
    return $last
}

# Draw the supplies and ties of a row cell_w wide. The width is a whole
# number of tie pitches, so the ties of cells of any width line up whether
# they are aligned left or right.
proc supplies {cell_w} {
    global row_h y_g
    rect psd 0.03 -0.15 [expr {$cell_w - 0.03}] 0.15
    rect m1 0 -0.15 $cell_w 0.15
    rect nwell 0 $y_g $cell_w [expr {$row_h + 0.45}]
    rect nsd 0.24 [expr {$row_h - 0.15}] [expr {$cell_w - 0.24}] [expr {$row_h + 0.15}]
    rect m1 0 [expr {$row_h - 0.15}] $cell_w [expr {$row_h + 0.15}]
    for {set x 0.6} {$x < $cell_w - 0.3} {set x [expr {$x + 0.6}]} {
        rect psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
        rect nsc [expr {$x - 0.08}] [expr {$row_h - 0.08}] [expr {$x + 0.08}] [expr {$row_h + 0.08}]
    }
}

# The input's Metal3 from its pin at the cell's left edge (track 1.25) to a
# pad over the first gate bar at x_in. The pad reaches 0.4 um up at least,
# so the pin's Metal3 keeps its least area (M3.d) whatever the gate bar's
# height; the caller drops the via stack.
proc input_pin {x_in} {
    global y_g
    rect m3 0 1.15 $x_in 1.35
    rect m3 [expr {$x_in - 0.145}] [expr {min(1.15, $y_g - 0.1)}] [expr {$x_in + 0.145}] [expr {max(1.55, $y_g + 0.1)}]
}
