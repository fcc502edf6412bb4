# sram16x16 row decoder layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# the drawn devices: name here, netlist, device there
read_sizes {
    n0 rowdec.spi xsel_n_n0  n1 rowdec.spi xsel_n_n1  n2 rowdec.spi xsel_n_n2  n3 rowdec.spi xsel_n_n3
    p0 rowdec.spi xsel_n_p0  p1 rowdec.spi xsel_n_p1  p2 rowdec.spi xsel_n_p2  p3 rowdec.spi xsel_n_p3
    seln rowdec.spi xsel_n   selp rowdec.spi xsel_p
    wnw rowdec.spi xwrite_n_nw  wns rowdec.spi xwrite_n_ns  wpw rowdec.spi xwrite_n_pw  wps rowdec.spi xwrite_n_ps
    wwln rowdec.spi xwwl_n  wwlp rowdec.spi xwwl_p
    rnr rowdec.spi xread_n_nr  rns rowdec.spi xread_n_ns  rpr rowdec.spi xread_n_pr  rps rowdec.spi xread_n_ps
    rwln rowdec.spi xrwl_n  rwlp rowdec.spi xrwl_p
    bnr rowdec.spi xrwl_b_nr  bns rowdec.spi xrwl_b_ns  bpr rowdec.spi xrwl_b_pr  bps rowdec.spi xrwl_b_ps
}

start_layout rowdec {rdc_*.mag}

# Fingers that share a contact must be drawn equally wide (the wider one's
# diffusion would pass 0.04 um from the other's gate), so the devices of a
# stack or of a folded pair must agree.
proc same {args} {
    global w l
    foreach name [lrange $args 1 end] {
        if {abs($w($name) - $w([lindex $args 0])) > 1e-6 || abs($l($name) - $l([lindex $args 0])) > 1e-6} {
            error "rowdec: $name and [lindex $args 0] differ in size, which the drawing does not allow"
        }
    }
}
same n0 n1 n2 n3
same p0 p1 p2 p3
same wnw wns rnr rns
same wpw wps rpr rps
same bnr bns
same bpr bps

# Finger width on the generators' 10 nm grid; LVS compares the summed width
# within 1 %, so a resize that rounds further than that stops the drawing.
proc finger {width count} {
    set each [format %.2f [expr {round($width / $count * 100) / 100.0}]]
    if {abs($each * $count - $width) > 0.008 * $width} {
        error "rowdec: $count fingers of $each um miss the drawn width $width um by over 0.8 %"
    }
    return $each
}

# rails and stack heights; the active areas stop where the tie implants'
# spacing to the gates (pSD.i, pSD.j) allows
set row_h 3.02
set y_nb 0.48
set y_pt 2.54
set y_pa 2.58
set y_pt_gate [expr {$y_pa - 0.22}]

# device cells, one finger each
set fin(n4) $w(n0);                   set fin(p4) $w(p0)
set fin(nsel) [finger $w(seln) 2];    set fin(psel) [finger $w(selp) 2]
set fin(n2) $w(wnw);                  set fin(p2) [finger $w(wpw) 2]
set fin(nwwl) [finger $w(wwln) 4];    set fin(pwwl) [finger $w(wwlp) 4]
set fin(nrwl) [finger $w(rwln) 4];    set fin(prwl) [finger $w(rwlp) 4]
set fin(nb) [finger $w(bnr) 4];       set fin(pb) [finger $w(bpr) 4]
foreach {cell kind length} [list n4 nmos $l(n0) p4 pmos $l(p0) nsel nmos $l(seln) psel pmos $l(selp) \
        n2 nmos $l(wnw) p2 pmos $l(wpw) nwwl nmos $l(wwln) pwwl pmos $l(wwlp) \
        nrwl nmos $l(rwln) prwl pmos $l(rwlp) nb nmos $l(bnr) pb pmos $l(bpr)] {
    set len($cell) $length
    set dc($cell) [device rdc_$cell $kind $fin($cell) $length]
}

load rowdec

# vertical extent of a stage's fingers
proc n_top {cell} { global y_nb fin; return [expr {$y_nb + $fin($cell)}] }
proc p_bot {cell {top ""}} {
    global y_pt fin
    if {$top eq ""} { set top $y_pt }
    return [expr {$top - $fin($cell)}]
}

# a row of fingers on a pitch of two contact distances; returns the contact x
proc fingers {cell first count y_centre} {
    global dc
    set pitch [expr {2 * $dc($cell)}]
    set contacts {}
    for {set k 0} {$k < $count} {incr k} {
        place rdc_$cell [expr {$first + ($k + 0.5) * $pitch}] $y_centre
    }
    for {set k 0} {$k <= $count} {incr k} {
        lappend contacts [expr {$first + $k * $pitch}]
    }
    return $contacts
}

proc gate_x {cell first k} {
    global dc
    return [expr {$first + (2 * $k + 1) * $dc($cell)}]
}

# straps from contacts to the rails
proc to_vss {x cell} {
    global y_nb
    rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$y_nb + 0.1}]
}
proc to_vdd {x top {half 0.13}} {
    global row_h
    rect m1 [expr {$x - $half}] [expr {$top - 0.1}] [expr {$x + $half}] $row_h
}

# Metal2 strip of the least area between two via centres
proc strip {x y1 y2} {
    set lo [expr {min($y1, $y2) - 0.145}]
    set hi [expr {max($y1, $y2) + 0.145}]
    if {$hi - $lo < 0.72} { set lo [expr {$hi - 0.72}] }
    rect m2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
}

# poly contact with a via on top and Metal1 of the least area
proc gate_via {x y dir} {
    polycontact $x $y $dir
    via1 $x $y $dir
    if {$dir eq "h"} {
        rect m1 [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
    } else {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.215}] [expr {$x + 0.105}] [expr {$y + 0.215}]
    }
}

# input and output tracks on Metal3
set track(a0) 0.35
set track(a1) 0.80
set track(a2) 1.25
set track(a3) 1.70
set track(wr_i) 2.15
set track(rd_i) 2.60
set track(sel) 1.70
set track(wwl) 0.44
set track(rwl) 0.89
set track(rwl_b) 1.62
proc m3_line {x1 x2 y} {
    rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# address nand4: sel_n at the left end, vss at the right; gates a3 to a0
set x1 0.57
set ntop [n_top n4]
set pbot [p_bot p4]
set c1 [fingers n4 $x1 4 [expr {$y_nb + $fin(n4) / 2}]]
fingers p4 $x1 4 [expr {$y_pt - $fin(p4) / 2}]
set y_pc1 [expr {$ntop + 0.325}]
set y_t1 [expr {$y_pc1 + 0.475}]
if {$pbot < $y_t1 + 0.19} {
    error "rowdec: nand4 gap too small for its gate row and the sel_n line"
}
foreach k {0 1 2 3} net {a3 a2 a1 a0} {
    set x [gate_x n4 $x1 $k]
    rect poly [expr {$x - $len(n4) / 2}] $ntop [expr {$x + $len(n4) / 2}] $pbot
    gate_via $x $y_pc1 v
    via2 $x $track($net) h
    strip $x $y_pc1 $track($net)
    m3_line 0 [expr {$x + 0.145}] $track($net)
}

# sel_n: left contact up a side strap to a line across the gap
set x [lindex $c1 0]
rect m1 [expr {$x - 0.24}] [expr {$y_nb + 0.07}] [expr {$x - 0.08}] [expr {$y_t1 + 0.08}]
set c4 [lindex $c1 4]
set x_drop [expr {$c4 + 0.165}]
rect m1 [expr {$x - 0.24}] [expr {$y_t1 - 0.08}] [expr {$x_drop + 0.08}] [expr {$y_t1 + 0.08}]
foreach k {1 3} {
    set x [lindex $c1 $k]
    rect m1 [expr {$x - 0.13}] [expr {$y_t1 - 0.08}] [expr {$x + 0.13}] [expr {$pbot + 0.1}]
}
foreach k {0 2 4} { to_vdd [lindex $c1 $k] $y_pt }
to_vss $c4 n4

# row select inverter, gate contact at its left end
set x2 [expr {$c4 + 0.61}]
set ntop2 [n_top nsel]
set pbot2 [p_bot psel]
set cn2 [fingers nsel $x2 2 [expr {$y_nb + $fin(nsel) / 2}]]
set cp2 [fingers psel $x2 2 [expr {$y_pt - $fin(psel) / 2}]]
rect poly [expr {$x2 - 0.15}] [expr {$ntop2 + 0.07}] [expr {[gate_x psel $x2 1] + $len(psel) / 2}] [expr {$pbot2 - 0.07}]
set y_pc2 1.45
if {$y_pc2 < $ntop2 + 0.22 || $y_pc2 > $pbot2 - 0.22} {
    error "rowdec: select inverter gap too small for its gate contact"
}
polycontact $x2 $y_pc2 h
rect m1 [expr {$x_drop - 0.08}] [expr {$y_pc2 - 0.08}] [expr {$x_drop + 0.08}] [expr {$y_t1 + 0.08}]
rect m1 [expr {$x_drop - 0.08}] [expr {$y_pc2 - 0.08}] [expr {$x2 + 0.13}] [expr {$y_pc2 + 0.08}]

# sel: output strap, then up to its Metal3 line
set xo [expr {([lindex $cn2 1] + [lindex $cp2 1]) / 2}]
rect m1 [expr {[lindex $cn2 1] - 0.08}] [expr {$ntop2 - 0.2}] [expr {[lindex $cp2 1] + 0.08}] [expr {$pbot2 + 0.2}]
set y_v2 [expr {$ntop2 + 0.25}]
via1 $xo $y_v2 v
via2 $xo $track(sel) h
strip $xo $y_v2 $track(sel)
set sel_start [expr {$xo - 0.145}]
foreach x [list [lindex $cn2 0] [lindex $cn2 2]] { to_vss $x nsel }
foreach x [list [lindex $cp2 0] [lindex $cp2 2]] { to_vdd $x $y_pt }

# A nand2 of four short PMOS fingers under gate contacts above them and two
# NMOS in series under the middle fingers. The gates come in pairs: first,
# the two left fingers and the upper NMOS; second, the two right fingers and
# the lower NMOS. Returns the x of its left PMOS contact.
proc nand2 {p0} {
    global fin y_nb y_pt_gate y_pa dc len
    fingers p2 $p0 4 [expr {$y_pt_gate - $fin(p2) / 2}]
    fingers n2 [expr {$p0 + 2 * $dc(p2)}] 2 [expr {$y_nb + $fin(n2) / 2}]
    set ntop [n_top n2]
    set pbot [p_bot p2 $y_pt_gate]
    foreach k {1 2} {
        set x [gate_x p2 $p0 $k]
        rect poly [expr {$x - $len(p2) / 2}] $ntop [expr {$x + $len(p2) / 2}] $pbot
    }
    foreach pair {0 2} {
        set left [gate_x p2 $p0 $pair]
        set right [gate_x p2 $p0 [expr {$pair + 1}]]
        rect poly [expr {$left - $len(p2) / 2}] [expr {$y_pt_gate + 0.07}] \
            [expr {$right + $len(p2) / 2}] [expr {$y_pa + 0.15}]
        gate_via [expr {($left + $right) / 2}] $y_pa h
    }
    foreach k {0 2 4} { to_vdd [expr {$p0 + 2 * $k * $dc(p2)}] $y_pt_gate 0.08 }
    to_vss [expr {$p0 + 6 * $dc(p2)}] n2
    return $p0
}

# the nand2's output: NMOS drain and both PMOS drains joined across the gap,
# then on to the gate contact of the driver at x_gate
proc nand2_out {p0 x_gate y_gate} {
    global dc y_pt_gate
    set pitch [expr {2 * $dc(p2)}]
    set ntop [n_top n2]
    set pbot [p_bot p2 $y_pt_gate]
    set y_bar [expr {$ntop + 0.22}]
    set xa [expr {$p0 + $pitch}]
    set xb [expr {$p0 + 3 * $pitch}]
    set xd [expr {$p0 + 4 * $pitch}]
    rect m1 [expr {$xa - 0.13}] [expr {$ntop - 0.2}] [expr {$xa + 0.13}] [expr {$y_bar + 0.08}]
    foreach x [list $xa $xb] {
        rect m1 [expr {$x - 0.13}] [expr {$y_bar - 0.08}] [expr {$x + 0.13}] [expr {$pbot + 0.2}]
    }
    rect m1 [expr {$xa - 0.13}] [expr {$y_bar - 0.08}] [expr {$xd + 0.08}] [expr {$y_bar + 0.08}]
    rect m1 [expr {$xd - 0.08}] [expr {$y_gate - 0.08}] [expr {$xd + 0.08}] [expr {$y_bar + 0.08}]
    rect m1 [expr {$xd - 0.08}] [expr {$y_gate - 0.08}] [expr {$x_gate + 0.13}] [expr {$y_gate + 0.08}]
}

# A word-line inverter of four fingers, gate contact at its left end and
# its output joined across the gap; returns the height of that join.
proc driver {n p x0} {
    global fin y_nb y_pt len dc
    set ntop [n_top $n]
    set pbot [p_bot $p]
    set cn [fingers $n $x0 4 [expr {$y_nb + $fin($n) / 2}]]
    set cp [fingers $p $x0 4 [expr {$y_pt - $fin($p) / 2}]]
    set right [expr {max([gate_x $n $x0 3] + $len($n) / 2, [gate_x $p $x0 3] + $len($p) / 2)}]
    rect poly [expr {$x0 - 0.15}] [expr {$ntop + 0.07}] $right [expr {$pbot - 0.07}]
    set y_mid [expr {($ntop + $pbot) / 2}]
    if {$y_mid < $ntop + 0.22 || $y_mid > $pbot - 0.22} {
        error "rowdec: driver at $x0 has no room for its gate contact"
    }
    polycontact $x0 $y_mid h
    foreach k {1 3} {
        set x [lindex $cn $k]
        rect m1 [expr {$x - 0.13}] [expr {$ntop - 0.2}] [expr {$x + 0.13}] [expr {$y_mid + 0.08}]
        set x [lindex $cp $k]
        rect m1 [expr {$x - 0.13}] [expr {$y_mid - 0.08}] [expr {$x + 0.13}] [expr {$pbot + 0.2}]
    }
    rect m1 [expr {[lindex $cn 1] - 0.13}] [expr {$y_mid - 0.08}] [expr {[lindex $cp 3] + 0.13}] [expr {$y_mid + 0.08}]
    foreach k {0 2 4} {
        to_vss [lindex $cn $k] $n
        to_vdd [lindex $cp $k] $y_pt
    }
    return $y_mid
}

# driver output down to its Metal3 line at the x of the middle NMOS contact
proc driver_out {n x0 y_mid y_line} {
    global dc
    set x [expr {$x0 + 4 * $dc($n)}]
    via1 $x $y_mid v
    via2 $x $y_line h
    strip $x $y_mid $y_line
    return [expr {$x - 0.145}]
}

# write gate and write word-line driver
set p3 [expr {[lindex $cp2 2] + 0.51}]
nand2 $p3
set x4 [expr {$p3 + 8 * $dc(p2) + 0.51}]
set y4 [driver nwwl pwwl $x4]
nand2_out $p3 $x4 $y4
set xa [expr {$p3 + 2 * $dc(p2)}]
set xb [expr {$p3 + 6 * $dc(p2)}]
via2 $xa $track(wr_i) h
strip $xa $y_pa $track(wr_i)
m3_line 0 [expr {$xa + 0.145}] $track(wr_i)
via2 $xb $track(sel) h
strip $xb $y_pa $track(sel)
set wwl_start [driver_out nwwl $x4 $y4 $track(wwl)]

# read gate and read word-line driver
set p5 [expr {$x4 + 8 * $dc(pwwl) + 0.51}]
nand2 $p5
set x6 [expr {$p5 + 8 * $dc(p2) + 0.51}]
set y6 [driver nrwl prwl $x6]
nand2_out $p5 $x6 $y6
set xa [expr {$p5 + 2 * $dc(p2)}]
set xb [expr {$p5 + 6 * $dc(p2)}]
stack $xa $y_pa
via2 $xb $track(sel) h
strip $xb $y_pa $track(sel)
set rwl_start [driver_out nrwl $x6 $y6 $track(rwl)]

# Complement read word line: sel fingers on the left, rd_i fingers on the
# right, the stack node between them joined on Metal2. It starts far enough
# from the read driver's tall PMOS for the well to step up between them.
set ntop7 [n_top nb]
set pbot7 [p_bot pb]
set pbot6 [p_bot prwl]
set p6_end [expr {$x6 + 8 * $dc(prwl) + 0.15}]
set well6 [expr {$pbot6 - 0.31}]
set well7 [expr {$ntop7 + 0.31}]
set step7 [expr {$p6_end + 0.31}]
set reach [expr {sqrt(max(0.0, 0.31 ** 2 - ($well6 - $ntop7) ** 2))}]
set x7 [g [expr {max($step7 + $reach + 0.155, $p6_end + 0.21 + 0.15, $x6 + 8 * $dc(nrwl) + 0.51)}]]
set cn7 [fingers nb $x7 8 [expr {$y_nb + $fin(nb) / 2}]]
set cp7 [fingers pb $x7 8 [expr {$y_pt - $fin(pb) / 2}]]
set x7_end [lindex $cn7 8]
rect poly [expr {$x7 - 0.15}] [expr {$ntop7 + 0.07}] [expr {[gate_x nb $x7 3] + $len(nb) / 2}] [expr {$pbot7 - 0.07}]
rect poly [expr {[gate_x nb $x7 4] - $len(nb) / 2}] [expr {$ntop7 + 0.07}] [expr {$x7_end + 0.15}] [expr {$pbot7 - 0.07}]
set y_pc7 [expr {($ntop7 + $pbot7) / 2}]
if {$y_pc7 < $ntop7 + 0.325 || $y_pc7 > $pbot7 - 0.325} {
    error "rowdec: complement driver gap too small for its gate contacts"
}
gate_via $x7 $y_pc7 v
via2 $x7 $track(sel) h
rect m2 [expr {$x7 - 0.19}] [expr {$y_pc7 - 0.19}] [expr {$x7 + 0.19}] [expr {$track(sel) + 0.145}]
gate_via $x7_end $y_pc7 v
via2 $x7_end $track(rd_i) h
strip $x7_end $y_pc7 $track(rd_i)
m3_line $sel_start [expr {$x7 + 0.145}] $track(sel)
m3_line 0 [expr {$x7_end + 0.145}] $track(rd_i)

# its output: four PMOS drains and two NMOS drains, then to Metal3
set y_b7 $y_pc7
foreach k {1 3 5 7} {
    set x [lindex $cp7 $k]
    rect m1 [expr {$x - 0.13}] [expr {$y_b7 - 0.08}] [expr {$x + 0.13}] [expr {$pbot7 + 0.2}]
}
foreach k {5 7} {
    set x [lindex $cn7 $k]
    rect m1 [expr {$x - 0.13}] [expr {$ntop7 - 0.2}] [expr {$x + 0.13}] [expr {$y_b7 + 0.08}]
}
rect m1 [expr {[lindex $cp7 1] - 0.13}] [expr {$y_b7 - 0.08}] [expr {[lindex $cp7 7] + 0.13}] [expr {$y_b7 + 0.08}]
set x [lindex $cn7 6]
stack $x $track(rwl_b)
set rwl_b_start [expr {$x - 0.145}]

# stack node on Metal2, supplies
set y_m [expr {$y_nb + $fin(nb) / 2}]
foreach k {0 2 4 6 8} { via1 [lindex $cn7 $k] $y_m h }
rect m2 [expr {$x7 - 0.145}] [expr {$y_m - 0.1}] [expr {$x7_end + 0.145}] [expr {$y_m + 0.1}]
foreach k {1 3} { to_vss [lindex $cn7 $k] nb }
foreach k {0 2 4 6 8} { to_vdd [lindex $cp7 $k] $y_pt }

# cell width: the last PMOS inside the well
set cell_w [g [expr {$x7_end + 0.15 + 0.31}]]

# output lines to the right edge
m3_line $wwl_start $cell_w $track(wwl)
m3_line $rwl_start $cell_w $track(rwl)
m3_line $rwl_b_start $cell_w $track(rwl_b)

# rails with their ties
rect m1 0 -0.15 $cell_w 0.15
rect psd 0.03 -0.15 [expr {$cell_w - 0.03}] 0.15
rect m1 0 [expr {$row_h - 0.15}] $cell_w [expr {$row_h + 0.15}]
rect nsd 0.24 [expr {$row_h - 0.15}] [expr {$cell_w - 0.24}] [expr {$row_h + 0.15}]
for {set x 0.4} {$x < $cell_w - 0.4} {set x [expr {$x + 0.6}]} {
    rect psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
    rect nsc [expr {$x - 0.08}] [expr {$row_h - 0.08}] [expr {$x + 0.08}] [expr {$row_h + 0.08}]
}

# N-well in steps: low under the inverters and the nand4, high over the
# nand2 and complement stacks, whose NMOS are tallest
set well12 [expr {max($ntop, $ntop2) + 0.31}]
set well35 [expr {[n_top n2] + 0.31}]
set well4 [expr {[n_top nwwl] + 0.31}]
set well6 [expr {max([n_top nrwl] + 0.31, $well6)}]
set top [expr {$row_h + 0.45}]
foreach {x_from x_to y} [list \
        0 $p3 $well12 \
        $p3 [expr {$p3 + 8 * $dc(p2)}] $well35 \
        [expr {$p3 + 8 * $dc(p2)}] $p5 $well4 \
        $p5 [expr {$p5 + 8 * $dc(p2)}] $well35 \
        [expr {$p5 + 8 * $dc(p2)}] $step7 $well6 \
        $step7 $cell_w $well7] {
    rect nwell $x_from $y $x_to $top
}

# ports
foreach net {a0 a1 a2 a3 wr_i rd_i} { tag $net m3 0.1 $track($net) }
foreach net {wwl rwl rwl_b} { tag $net m3 [expr {$cell_w - 0.1}] $track($net) }
tag vss m1 [expr {$cell_w / 2}] 0
tag vdd m1 [expr {$cell_w / 2}] $row_h

finish_layout rowdec
quit -noprompt
