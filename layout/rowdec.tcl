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
    bnr rowdec.spi xread_b_nr  bns rowdec.spi xread_b_ns  bpr rowdec.spi xread_b_pr  bps rowdec.spi xread_b_ps
    rwlbn rowdec.spi xrwl_b_n  rwlbp rowdec.spi xrwl_b_p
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

# Finger width on the 5 nm grid; LVS compares the summed width within 1 %,
# so a resize that rounds further than 0.8 % stops the drawing.
proc finger {width count} {
    set each [format %.3f [expr {round($width / $count / 0.005) * 0.005}]]
    if {abs($each * $count - $width) > 0.008 * $width} {
        error "rowdec: $count fingers of $each um miss the drawn width $width um by over 0.8 %"
    }
    return $each
}

# One finger through the kit's generator, which centres the gate and so
# rounds the width to 10 nm. An odd 5 nm is drawn at the even width below
# and the rest painted as a strip along the gate's upper end, clear of the
# contacts. Records where the diffusion starts below the cell's origin.
# A contact distance other than the generator's and a bare side, whose
# contact is left to a wider neighbour, are for edge fingers.
proc part {name kind width length {contact ""} {bare ""}} {
    global low
    set cell rdc_$name
    set even [expr {floor($width / 0.01 + 1e-6) * 0.01}]
    set extra [expr {round(($width - $even) / 0.005) * 0.005}]
    set options {}
    if {$contact ne ""} {
        lappend options gate_to_diffcont [expr {$contact - $length / 2}]
    }
    set contact [device $cell $kind [format %.2f $even] $length {*}$options]
    set diff [expr {$kind eq "nmos" ? "ndiff" : "pdiff"}]
    set top [expr {$even / 2}]
    if {$extra > 0} {
        load $cell
        set half [expr {$length / 2}]
        set reach [expr {$contact + 0.15}]
        rect $kind [expr {-$half}] $top $half [expr {$top + $extra}]
        rect $diff [expr {-$reach}] $top [expr {-$half}] [expr {$top + $extra}]
        rect $diff $half $top $reach [expr {$top + $extra}]
        rect poly [expr {-$half}] [expr {$top + $extra}] $half [expr {$top + $extra + 0.18}]
        save $cell
    }
    if {$bare ne ""} {
        load $cell
        set x [expr {$bare eq "left" ? -$contact : $contact}]
        box values [g [expr {$x - 0.15}]] [g [expr {-$top}]] [g [expr {$x + 0.15}]] [g [expr {$top + $extra}]]
        erase ${diff}c
        erase m1
        paint $diff
        save $cell
    }
    set low($name) [expr {-$even / 2}]
    return $contact
}

# rails and stack heights; the active areas stop where the tie implants'
# spacing to the gates (pSD.i, pSD.j) allows
set row_h 3.02
set y_nb 0.48
set y_pt 2.54
set y_pa 2.58
set y_pt_gate [expr {$y_pa - 0.22}]

# device cells, one finger each
set fin(n4) [finger $w(n0) 1];        set fin(p4) [finger $w(p0) 1]
set fin(nsel) [finger $w(seln) 1];    set fin(psel) [finger $w(selp) 1]
set fin(n2) [finger $w(wnw) 1];       set fin(p2) [finger $w(wpw) 2]
set fin(nwwl) [finger $w(wwln) 4];    set fin(pwwl) [finger $w(wwlp) 4]
set fin(nrwl) [finger $w(rwln) 4];    set fin(prwl) [finger $w(rwlp) 4]
set fin(nnor) [finger $w(bnr) 1];     set fin(pnor) [finger $w(bpr) 2]
set fin(nrwlb) [finger $w(rwlbn) 3];  set fin(prwlb) [finger $w(rwlbp) 3]
foreach {cell kind length} [list n4 nmos $l(n0) p4 pmos $l(p0) nsel nmos $l(seln) psel pmos $l(selp) \
        n2 nmos $l(wnw) p2 pmos $l(wpw) nwwl nmos $l(wwln) pwwl pmos $l(wwlp) \
        nrwl nmos $l(rwln) prwl pmos $l(rwlp) nnor nmos $l(bnr) pnor pmos $l(bpr) \
        nrwlb nmos $l(rwlbn) prwlb pmos $l(rwlbp)] {
    set len($cell) $length
    set type($cell) $kind
    set dc($cell) [part $cell $kind $fin($cell) $length]
}

# Edge fingers of the read driver, which shares the write driver's supply
# contacts: being narrower, they keep their gates 0.03 um further off, so
# the wider diffusion clears their poly by 0.07 um (Gat.d), and leave the
# contact to the wider fingers, because two cut arrays of different heights
# would overlap into a bar.
foreach cell {nrwl prwl} {
    set fin(${cell}e) $fin($cell)
    set len(${cell}e) $len($cell)
    set dc(${cell}e) [part ${cell}e $type($cell) $fin($cell) $len($cell) [expr {$dc($cell) + 0.03}] left]
}

load rowdec

# vertical extent of a stage's fingers
proc n_top {cell} { global y_nb fin; return [expr {$y_nb + $fin($cell)}] }
proc p_bot {cell {top ""}} {
    global y_pt fin
    if {$top eq ""} { set top $y_pt }
    return [expr {$top - $fin($cell)}]
}

# Fingers side by side, each sharing its contacts with the next, their
# diffusion starting at bottom; returns the contact x
proc row {cells first bottom} {
    global dc low
    set x $first
    set contacts [list $x]
    foreach cell $cells {
        place rdc_$cell [expr {$x + $dc($cell)}] [expr {$bottom - $low($cell)}]
        set x [expr {$x + 2 * $dc($cell)}]
        lappend contacts $x
    }
    return $contacts
}
proc fingers {cell first count bottom} {
    return [row [lrepeat $count $cell] $first $bottom]
}

# gate x between neighbouring contacts
proc gates {contacts} {
    set result {}
    foreach a [lrange $contacts 0 end-1] b [lrange $contacts 1 end] {
        lappend result [expr {($a + $b) / 2}]
    }
    return $result
}

# straps from contacts to the rails
proc to_vss {x} {
    global y_nb
    rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$y_nb + 0.1}]
}
proc to_vdd {x top {half 0.13}} {
    global row_h
    rect m1 [expr {$x - $half}] [expr {$top - 0.1}] [expr {$x + $half}] $row_h
}

# Metal2 strip of the least area between two via centres. Vias closer
# than a space between their end caps get one pad as wide as the caps, to
# avoid a notch.
proc strip {x y1 y2} {
    set lo [expr {min($y1, $y2) - 0.145}]
    set hi [expr {max($y1, $y2) + 0.145}]
    set gap [expr {abs($y1 - $y2) - 0.2}]
    if {$gap > 0 && $gap < 0.21} {
        set lo [expr {min($lo, $hi - 0.144 / 0.29)}]
        rect m2 [expr {$x - 0.145}] $lo [expr {$x + 0.145}] $hi
        return
    }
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


# input and output tracks on Metal3; read_b runs between the stages on an
# address track that the nand4 leaves free
set track(a0) 0.30
set track(a1) 0.71
set track(a2) 1.12
set track(a3) 1.53
set track(wr_i) 1.94
set track(rd_i) 2.35
set track(rd_n) 2.76
set track(read_b) 1.53
set track(wwl) 0.44
set track(rwl) 0.89
set track(rwl_b) 1.62
proc m3_line {x1 x2 y} {
    rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# Metal2 runs across other stages: below the sel strip for write_n, above
# the drivers' output strips for read_n, sel under the wr_i strip and
# sel_n from the nor2 to the select inverter, under the read_b via
set y_write 0.565
set y_read 2.2
set y_sel 1.3
set y_sel_n 0.95

# address nand4: sel_n at the left end, vss at the right; gates a3 to a0
set x1 0.57
set ntop [n_top n4]
set pbot [p_bot p4]
set c1 [fingers n4 $x1 4 $y_nb]
fingers p4 $x1 4 $pbot
set y_pc1 [expr {$ntop + 0.325}]
set y_t1 [expr {$y_pc1 + 0.475}]
if {$pbot < $y_t1 + 0.19} {
    error "rowdec: nand4 gap too small for its gate row and the sel_n line"
}
foreach x [gates $c1] net {a3 a2 a1 a0} {
    rect poly [expr {$x - $len(n4) / 2}] $ntop [expr {$x + $len(n4) / 2}] $pbot
    gate_via $x $y_pc1 v
    via2 $x $track($net) h
    strip $x $y_pc1 $track($net)
    m3_line 0 [expr {$x + 0.145}] $track($net)
}
foreach k {0 2 4} { to_vdd [lindex $c1 $k] $y_pt }
set c4 [lindex $c1 4]
to_vss $c4

# sel_n: left contact up a side strap to a line across the gap, joining
# the PMOS drains, then down past the nand4's last contact
set x [lindex $c1 0]
set x_drop [expr {$c4 + 0.165}]
rect m1 [expr {$x - 0.24}] [expr {$y_nb + 0.07}] [expr {$x - 0.08}] [expr {$y_t1 + 0.08}]
rect m1 [expr {$x - 0.24}] [expr {$y_t1 - 0.08}] [expr {$x_drop + 0.08}] [expr {$y_t1 + 0.08}]
foreach k {1 3} {
    set x [lindex $c1 $k]
    rect m1 [expr {$x - 0.13}] [expr {$y_t1 - 0.08}] [expr {$x + 0.13}] [expr {$pbot + 0.1}]
}

# Complement nor2 next to the nand4, to keep sel_n short: the PMOS stack
# is folded into two mirrored halves, vdd, sel_n, bstack, rd_n, read_b and
# back, so rd_n takes the middle pair and sel_n the outer one. Both NMOS
# sit under the left pair.
set x7 [expr {$x_drop + 0.08 + 0.18 + 0.13}]
set ntop7 [n_top nnor]
set pbot7 [p_bot pnor $y_pt_gate]
set cn7 [fingers nnor $x7 2 $y_nb]
set cp7 [fingers pnor $x7 4 $pbot7]
set gx [gates $cp7]
set half [expr {$len(pnor) / 2}]

# gates: the left pair runs down through the NMOS, the outer right one to
# a contact low in the gap, and the middle pair joins over the top
foreach k {0 1} {
    rect poly [expr {[lindex $gx $k] - $half}] $ntop7 [expr {[lindex $gx $k] + $half}] $pbot7
}
rect poly [expr {[lindex $gx 3] - $half}] [expr {$y_sel_n - 0.15}] [expr {[lindex $gx 3] + $half}] $pbot7
rect poly [expr {[lindex $gx 1] - $half}] [expr {$y_pt_gate + 0.07}] [expr {[lindex $gx 2] + $half}] [expr {$y_pa + 0.15}]
set x [lindex $cp7 2]
gate_via $x $y_pa h
via2 $x $track(rd_n) h
rect m2 [expr {$x - 0.19}] [expr {$y_pa - 0.145}] [expr {$x + 0.19}] [expr {$track(rd_n) + 0.145}]
m3_line 0 [expr {$x + 0.145}] $track(rd_n)

# bstack: the two halves' middle nodes joined on Metal2, a space below
# the rd_n pad, each contact's Metal1 padded to the least area (M1.d)
set y_bs [expr {min($pbot7 + $fin(pnor) / 2, $y_pa - 0.145 - 0.21 - 0.1 - 0.01)}]
foreach k {1 3} {
    set x [lindex $cp7 $k]
    via1 $x $y_bs h
    rect m1 [expr {$x - 0.08}] [expr {$y_bs - 0.29}] [expr {$x + 0.08}] [expr {$y_bs + 0.29}]
}
rect m2 [expr {[lindex $cp7 1] - 0.145}] [expr {$y_bs - 0.1}] [expr {[lindex $cp7 3] + 0.145}] [expr {$y_bs + 0.1}]

# read_b: NMOS drain up and across to the PMOS drain, and up to its
# Metal3 line there
set y_j [expr {$ntop7 + 0.245}]
set xn [lindex $cn7 1]
set xp [lindex $cp7 2]
rect m1 [expr {$xn - 0.13}] [expr {$ntop7 - 0.2}] [expr {$xn + 0.13}] [expr {$y_j + 0.08}]
rect m1 [expr {$xn - 0.13}] [expr {$y_j - 0.08}] [expr {$xp + 0.13}] [expr {$y_j + 0.08}]
rect m1 [expr {$xp - 0.13}] [expr {$y_j - 0.08}] [expr {$xp + 0.13}] [expr {$pbot7 + 0.2}]
stack $xp $track(read_b)
set read_b_start [expr {$xp - 0.145}]
foreach k {0 2} { to_vss [lindex $cn7 $k] }
foreach k {0 4} { to_vdd [lindex $cp7 $k] $y_pt_gate }

# row select inverter, gate contact at its left end
set x2 [expr {[lindex $cp7 4] + 0.51}]
set ntop2 [n_top nsel]
set pbot2 [p_bot psel]
set cn2 [fingers nsel $x2 1 $y_nb]
set cp2 [fingers psel $x2 1 $pbot2]
rect poly [expr {$x2 - 0.15}] [expr {$ntop2 + 0.07}] [expr {[lindex [gates $cp2] 0] + $len(psel) / 2}] [expr {$pbot2 - 0.07}]
set y_pc2 [expr {$y_sel_n + 0.15}]
if {$y_pc2 < $ntop2 + 0.22 || $y_pc2 > $pbot2 - 0.22} {
    error "rowdec: select inverter gap too small for its gate contact"
}
gate_via $x2 $y_pc2 h
to_vss [lindex $cn2 0]
to_vdd [lindex $cp2 0] $y_pt

# sel_n: across the gap to the nor2's left gate, then on Metal2 to its
# right gate and the select inverter's. The left gate contact sits high,
# clear of the read_b join.
set x [lindex $gx 0]
set x3 [lindex $gx 3]
set y_g0 [expr {$y_j + 0.08 + 0.18 + 0.105}]
if {$y_g0 > $pbot7 - 0.22} {
    error "rowdec: nor2 gap too small for its sel_n contact"
}
rect m1 [expr {$x_drop - 0.08}] [expr {$y_g0 - 0.08}] [expr {$x_drop + 0.08}] [expr {$y_t1 + 0.08}]
rect m1 [expr {$x_drop - 0.08}] [expr {$y_g0 - 0.08}] [expr {$x + 0.13}] [expr {$y_g0 + 0.08}]
polycontact $x $y_g0 h
via1 $x $y_g0 h
gate_via $x3 $y_sel_n h
rect m2 [expr {$x - 0.1}] [expr {$y_sel_n - 0.1}] [expr {$x + 0.1}] [expr {$y_g0 + 0.1}]
rect m2 [expr {$x - 0.1}] [expr {$y_sel_n - 0.1}] [expr {$x2 + 0.1}] [expr {$y_sel_n + 0.1}]
rect m2 [expr {$x2 - 0.1}] [expr {$y_sel_n - 0.1}] [expr {$x2 + 0.1}] [expr {$y_pc2 + 0.1}]

# sel: output strap
set xo [expr {([lindex $cn2 1] + [lindex $cp2 1]) / 2}]
rect m1 [expr {[lindex $cn2 1] - 0.08}] [expr {$ntop2 - 0.2}] [expr {[lindex $cp2 1] + 0.08}] [expr {$pbot2 + 0.2}]

# A nand2 of four short PMOS fingers under gate contacts above them and two
# NMOS in series under the middle fingers, its output on the left NMOS
# contact, or on the right one when mirrored. The gates come in pairs: the
# pair over the output's NMOS (left) and the pair over the vss one. A pair
# given in bare gets no gate contact. Returns the x of both pairs' middles.
proc nand2 {p0 {mirror 0} {bare ""}} {
    global fin y_nb y_pt_gate y_pa dc len
    set ntop [n_top n2]
    set pbot [p_bot p2 $y_pt_gate]
    set cp [fingers p2 $p0 4 $pbot]
    set cn [fingers n2 [lindex $cp 1] 2 $y_nb]
    set gp [gates $cp]
    foreach k {1 2} {
        set x [lindex $gp $k]
        rect poly [expr {$x - $len(p2) / 2}] $ntop [expr {$x + $len(p2) / 2}] $pbot
    }
    set middles {}
    foreach pair {0 2} {
        set left [lindex $gp $pair]
        set right [lindex $gp [expr {$pair + 1}]]
        rect poly [expr {$left - $len(p2) / 2}] [expr {$y_pt_gate + 0.07}] \
            [expr {$right + $len(p2) / 2}] [expr {$y_pa + 0.15}]
        lappend middles [expr {($left + $right) / 2}]
        if {$pair / 2 ne $bare} {
            gate_via [lindex $middles end] $y_pa h
        }
    }
    foreach k {0 2 4} { to_vdd [lindex $cp $k] $y_pt_gate 0.08 }
    to_vss [lindex $cn [expr {$mirror ? 0 : 2}]]
    return $middles
}

# The nand2's output: NMOS drain and both PMOS drains joined across the
# gap and on to its right end. Returns that end and the join's height.
proc nand2_out {p0 {mirror 0}} {
    global dc y_pt_gate
    set pitch [expr {2 * $dc(p2)}]
    set ntop [n_top n2]
    set pbot [p_bot p2 $y_pt_gate]
    set y_bar [expr {$ntop + 0.22}]
    set xa [expr {$p0 + $pitch}]
    set xb [expr {$p0 + 3 * $pitch}]
    set xd [expr {$p0 + 4 * $pitch}]
    set xn [expr {$mirror ? $xb : $xa}]
    rect m1 [expr {$xn - 0.13}] [expr {$ntop - 0.2}] [expr {$xn + 0.13}] [expr {$y_bar + 0.08}]
    foreach x [list $xa $xb] {
        rect m1 [expr {$x - 0.13}] [expr {$y_bar - 0.08}] [expr {$x + 0.13}] [expr {$pbot + 0.2}]
    }
    rect m1 [expr {$xa - 0.13}] [expr {$y_bar - 0.08}] [expr {$xd + 0.08}] [expr {$y_bar + 0.08}]
    return [list $xd $y_bar]
}

# An inverter of count fingers, its output (the odd contacts) joined
# across the gap. Alone, it has its gate contact and via at the left end
# and its NMOS row ends under the PMOS row's last contact. Sharing its left
# contacts, it starts both rows with edge fingers and moves the gate
# contact to the right end. Returns the height of the join, the x of the
# middle NMOS contact, the last contact and the gate contact.
proc driver {n p x0 count {shared 0}} {
    global fin y_nb y_pt len dc
    set ntop [n_top $n]
    set pbot [p_bot $p]
    if {$shared} {
        set cp [row [concat ${p}e [lrepeat [expr {$count - 1}] $p]] $x0 $pbot]
        set cn [row [concat ${n}e [lrepeat [expr {$count - 1}] $n]] $x0 $y_nb]
        set x_gate [lindex $cp end]
        set left [expr {min([lindex [gates $cn] 0] - $len($n) / 2, [lindex [gates $cp] 0] - $len($p) / 2)}]
        set right [expr {$x_gate + 0.15}]
    } else {
        set cp [fingers $p $x0 $count $pbot]
        set cn [fingers $n [expr {[lindex $cp end] - 2 * $count * $dc($n)}] $count $y_nb]
        set x_gate $x0
        set left [expr {$x0 - 0.15}]
        set right [expr {max([lindex [gates $cn] end] + $len($n) / 2, [lindex [gates $cp] end] + $len($p) / 2)}]
    }
    rect poly $left [expr {$ntop + 0.07}] $right [expr {$pbot - 0.07}]
    set y_mid [g [expr {($ntop + $pbot) / 2}]]
    if {$y_mid < $ntop + 0.22 || $y_mid > $pbot - 0.22} {
        error "rowdec: driver at $x0 has no room for its gate contact"
    }
    gate_via $x_gate $y_mid v
    set ends {}
    for {set k 1} {$k <= $count} {incr k 2} {
        set x [lindex $cn $k]
        rect m1 [expr {$x - 0.13}] [expr {$ntop - 0.2}] [expr {$x + 0.13}] [expr {$y_mid + 0.08}]
        lappend ends $x
        set x [lindex $cp $k]
        rect m1 [expr {$x - 0.13}] [expr {$y_mid - 0.08}] [expr {$x + 0.13}] [expr {$pbot + 0.2}]
        lappend ends $x
    }
    rect m1 [expr {[tcl::mathfunc::min {*}$ends] - 0.13}] [expr {$y_mid - 0.08}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.13}] [expr {$y_mid + 0.08}]
    for {set k 0} {$k <= $count} {incr k 2} {
        to_vss [lindex $cn $k]
        to_vdd [lindex $cp $k] $y_pt
    }
    return [list $y_mid [lindex $cn 2] [lindex $cp end] $x_gate]
}

# driver output down to its Metal3 line
proc driver_out {x y_mid y_line} {
    via1 $x $y_mid v
    via2 $x $y_line h
    strip $x $y_mid $y_line
    return [expr {$x - 0.145}]
}

# Write and read gates side by side, sharing a supply contact, the read
# gate mirrored so that both sel pairs meet over that contact. One poly
# bridge joins them under one gate via, which sel reaches on Metal2 below
# the wr_i strip.
set p3 [expr {[lindex $cp2 1] + 0.51}]
set p5 [expr {$p3 + 8 * $dc(p2)}]
lassign [nand2 $p3] xa xb
via2 $xa $track(wr_i) h
strip $xa $y_pa $track(wr_i)
m3_line 0 [expr {$xa + 0.145}] $track(wr_i)
lassign [nand2 $p5 1 0] xs xa
via2 $xa $track(rd_i) h
strip $xa $y_pa $track(rd_i)
m3_line 0 [expr {$xa + 0.145}] $track(rd_i)
rect poly $xb [expr {$y_pt_gate + 0.07}] $xs [expr {$y_pa + 0.15}]
via1 $xo $y_sel v
rect m2 [expr {$xo - 0.1}] [expr {$y_sel - 0.1}] [expr {$xb + 0.1}] [expr {$y_sel + 0.1}]
rect m2 [expr {$xb - 0.1}] [expr {$y_sel - 0.1}] [expr {$xb + 0.1}] $y_pa

set x4 [expr {$p5 + 8 * $dc(p2) + 0.51}]
lassign [driver nwwl pwwl $x4 4] y4 x_out x6 x4_gate
set wwl_start [driver_out $x_out $y4 $track(wwl)]
if {$fin(nrwl) > $fin(nwwl) || $fin(prwl) > $fin(pwwl)} {
    error "rowdec: the read driver's fingers do not fit inside the write driver's at their shared contact"
}
lassign [driver nrwl prwl $x6 4 1] y6 x_out x6_end x6_gate
set rwl_start [driver_out $x_out $y6 $track(rwl)]

# write_n: down the write gate's right end and under the read gate on
# Metal2 to the write driver's gate
lassign [nand2_out $p3] xd y_bar
rect m1 [expr {$xd - 0.08}] [expr {$y_write - 0.145}] [expr {$xd + 0.08}] [expr {$y_bar + 0.08}]
via1 $xd $y_write v
rect m2 [expr {$xd - 0.1}] [expr {$y_write - 0.1}] [expr {$x4 + 0.1}] [expr {$y_write + 0.1}]
rect m2 [expr {$x4 - 0.1}] [expr {$y_write - 0.1}] [expr {$x4 + 0.1}] $y4

# read_n: up from the read gate's right end and over both drivers on
# Metal2 to the read driver's gate
lassign [nand2_out $p5 1] xd y_bar
via1 $xd $y_bar h
rect m2 [expr {$xd - 0.1}] $y_bar [expr {$xd + 0.1}] [expr {$y_read + 0.1}]
rect m2 [expr {$xd - 0.1}] [expr {$y_read - 0.1}] [expr {$x6_gate + 0.1}] [expr {$y_read + 0.1}]
rect m2 [expr {$x6_gate - 0.1}] $y6 [expr {$x6_gate + 0.1}] [expr {$y_read + 0.1}]

# complement word-line driver, its gate on the read_b line
set x8 [expr {$x6_end + 0.51}]
lassign [driver nrwlb prwlb $x8 3] y8 x_out x8_end x8_gate
via2 $x8 $track(read_b) h
strip $x8 $y8 $track(read_b)
m3_line $read_b_start [expr {$x8 + 0.145}] $track(read_b)
set rwl_b_start [driver_out $x_out $y8 $track(rwl_b)]

# cell width: the last PMOS inside the well
set cell_w [g [expr {$x8_end + 0.15 + 0.31}]]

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

# N-well in steps: high over the nand2 stacks, whose NMOS are tallest, and
# low elsewhere, each level clear of every NMOS and around every PMOS below
set well_in [expr {max($ntop, $ntop7, $ntop2) + 0.31}]
set well_nand [expr {[n_top n2] + 0.31}]
set well_out [expr {max([n_top nwwl], [n_top nrwl], [n_top nrwlb]) + 0.31}]
foreach {p top level} [list p4 $y_pt $well_in pnor $y_pt_gate $well_in psel $y_pt $well_in \
        p2 $y_pt_gate $well_nand pwwl $y_pt $well_out prwl $y_pt $well_out prwlb $y_pt $well_out] {
    if {[p_bot $p $top] - $level < 0.31 - 1e-6} {
        error "rowdec: N-well at $level does not enclose $p by 0.31 um"
    }
}
set top [expr {$row_h + 0.45}]
set nand_end [expr {$p5 + 8 * $dc(p2)}]
foreach {x_from x_to y} [list 0 $p3 $well_in $p3 $nand_end $well_nand $nand_end $cell_w $well_out] {
    rect nwell $x_from $y $x_to $top
}

# ports
foreach net {a0 a1 a2 a3 wr_i rd_i rd_n} { tag $net m3 0.1 $track($net) }
foreach net {wwl rwl rwl_b} { tag $net m3 [expr {$cell_w - 0.1}] $track($net) }
tag vss m1 [expr {$cell_w / 2}] 0
tag vdd m1 [expr {$cell_w / 2}] $row_h

finish_layout rowdec
quit -noprompt
