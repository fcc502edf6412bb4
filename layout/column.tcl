# sram16x16 column layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# the drawn devices: name here, netlist, device there
read_sizes {
    pu bit_half.spi xpu  pd bit_half.spi xpd  ax bit_half.spi xax
    rp bitcell.spi xrp   rn bitcell.spi xrn   tn bitcell.spi xtn   tp bitcell.spi xtp
    trp read_buf.spi xtrp  trn read_buf.spi xtrn  kpa read_buf.spi xkpa
    kpe read_buf.spi xkpe  kn read_buf.spi xkn    op read_buf.spi xop  on read_buf.spi xon
}

set rows 16

start_layout column {bitcell.mag readbuf.mag bc_*.mag rb_*.mag}

# Via1 onto rbl, with its Metal1 caps across the line and its Metal2 caps
# along it, so the Metal2 keeps its spacing to the next column's wbl
proc rbl_via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# bit cell devices, each drawn once
foreach {dev kind} {pu pmos pd nmos ax nmos rp pmos rn nmos tn nmos tp pmos} {
    set dc($dev) [device bc_$dev $kind $w($dev) $l($dev)]
}

# bit cell rows: word-line contacts, n band, cross-couple lines, p band
set y_a 0.44
set y_nb [expr {$y_a + 0.25}]
set n_top [expr {$y_nb + max($w(pd), $w(ax), $w(rn), $w(tn))}]
set y_n [expr {$y_nb + $w(pd) / 2}]
set y1 [expr {$n_top + 0.24}]
set y2 [expr {$y1 + 0.39}]
set y_pb [expr {$y2 + 0.24 + max(0, (0.3 - $w(pu)) / 2)}]
set p_top [expr {$y_pb + max($w(pu), $w(rp), $w(tp))}]
set y_r [expr {$y_a + 0.45}]
set cell_h [expr {ceil(($p_top + 0.48) * 100) / 100.0}]
set y_well [expr {($n_top + $y_pb) / 2}]
foreach dev {pu rp tp} { set y_c($dev) [expr {$y_pb + $w($dev) / 2}] }

# bit cell columns: core mirrored about x = 0, read port to the right
set x_pd $dc(pd)
set x_q [expr {2 * $dc(pd)}]
set x_ax [expr {$x_q + $dc(ax)}]
set x_w [expr {$x_q + 2 * $dc(ax)}]
set x_pu $dc(pu)
set x_wl [expr {$x_w + 0.28}]
set x_rq [expr {$x_wl + 0.455 + 2 * max($dc(rn), $dc(rp))}]
set x_vss_r [expr {$x_rq - 2 * $dc(rn)}]
set x_vdd_r [expr {$x_rq - 2 * $dc(rp)}]
set x_tn [expr {$x_rq + $dc(tn)}]
set x_rbl_n [expr {$x_rq + 2 * $dc(tn)}]
set x_rq_t [expr {$x_rq + 0.51}]
set x_tp [expr {$x_rq_t + $dc(tp)}]
set x_rbl_p [expr {$x_rq_t + 2 * $dc(tp)}]
set x_rbl [expr {max($x_rbl_n, $x_rbl_p) + 0.26}]
set cell_l [expr {-($x_wl + 0.205)}]
# rbl keeps 0.63 um from the next column's wbl, which is charged in every
# write and discharged through rbl in every read of a one
set cell_r [expr {$x_rbl + 0.625}]
set pc_x 0.25
set bar_in [expr {$pc_x + 0.08 + 0.22}]

load bitcell

# core halves, the right one a mirror image of the left
place bc_pd [expr {-$x_pd}] [expr {$y_nb + $w(pd) / 2}]
place bc_ax [expr {-$x_ax}] [expr {$y_nb + $w(ax) / 2}]
place bc_pu [expr {-$x_pu}] $y_c(pu)
place bc_pd $x_pd [expr {$y_nb + $w(pd) / 2}] h
place bc_ax $x_ax [expr {$y_nb + $w(ax) / 2}] h
place bc_pu $x_pu $y_c(pu) h

# read port; the two PMOS have diffusions of their own, being of unequal width
place bc_rn [expr {$x_rq - $dc(rn)}] [expr {$y_nb + $w(rn) / 2}]
place bc_tn $x_tn [expr {$y_nb + $w(tn) / 2}]
place bc_rp [expr {$x_rq - $dc(rp)}] $y_c(rp)
place bc_tp $x_tp $y_c(tp)

# substrate and well ties under the shared rails
rect psd $cell_l -0.15 $cell_r 0.15
rect m1 $cell_l -0.15 $cell_r 0.15
rect nwell $cell_l $y_well $cell_r [expr {$cell_h + 0.45}]
rect nsd [expr {$cell_l + 0.24}] [expr {$cell_h - 0.15}] [expr {$cell_r - 0.24}] [expr {$cell_h + 0.15}]
rect m1 $cell_l [expr {$cell_h - 0.15}] $cell_r [expr {$cell_h + 0.15}]
for {set x [expr {$cell_l + 0.4}]} {$x < $cell_r - 0.4} {set x [expr {$x + 0.6}]} {
    rect psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
    rect nsc [expr {$x - 0.08}] [expr {$cell_h - 0.08}] [expr {$x + 0.08}] [expr {$cell_h + 0.08}]
}

# gates of the cross-coupled pair, pull-down joined to pull-up
foreach side {-1 1} {
    set edges [list [expr {$x_pd - $l(pd) / 2}] [expr {$x_pd + $l(pd) / 2}] \
        [expr {$x_pu - $l(pu) / 2}] [expr {$x_pu + $l(pu) / 2}]]
    set inner [expr {$side * min([lindex $edges 0], [lindex $edges 2])}]
    set outer [expr {$side * max([lindex $edges 1], [lindex $edges 3])}]
    rect poly [expr {min($inner, $outer)}] [expr {$n_top + 0.07}] \
        [expr {max($inner, $outer)}] [expr {$y_pb - max(0, (0.3 - $w(pu)) / 2) - 0.07}]
}

# cross-couple: q to the right gates at y1, q_b to the left gates at y2
polycontact $pc_x $y1 v
polycontact [expr {-$pc_x}] $y2 v
foreach side {-1 1} {
    set a [expr {$side * $bar_in}]
    set b [expr {$side * ($bar_in + 0.16)}]
    rect m1 [expr {min($a, $b)}] [expr {$y_n - 0.08}] [expr {max($a, $b)}] [expr {$y_c(pu) + 0.08}]
}
rect m1 [expr {-$bar_in - 0.16}] [expr {$y1 - 0.08}] [expr {$pc_x + 0.08}] [expr {$y1 + 0.08}]
set x_rnc [expr {$x_rq - 0.34}]
rect m1 [expr {-$pc_x - 0.08}] [expr {$y2 - 0.08}] [expr {$x_rnc + 0.08}] [expr {$y2 + 0.08}]

# read inverter gate on q_b
set lmax [expr {max($l(rn), $l(rp))}]
rect poly [expr {$x_rq - 0.19 - $lmax}] [expr {$n_top + 0.07}] [expr {$x_rq - 0.19}] [expr {$y_pb - 0.07}]
polycontact $x_rnc $y2 v

# supplies
rect m1 -0.08 0 0.08 $y_n
rect m1 -0.08 $y_c(pu) 0.08 $cell_h
rect m1 [expr {$x_vss_r - 0.08}] 0 [expr {$x_vss_r + 0.08}] $y_n
rect m1 [expr {$x_vdd_r - 0.08}] $y_c(rp) [expr {$x_vdd_r + 0.08}] $cell_h
via1 0 0 h
via1 $x_vdd_r $cell_h h
rect m2 -0.1 0 0.1 $cell_h
rect m2 [expr {$x_vdd_r - 0.1}] 0 [expr {$x_vdd_r + 0.1}] $cell_h

# write word line: access gates up to Metal3
foreach side {-1 1} {
    set x [expr {$side * $x_ax}]
    rect poly [expr {$x - $l(ax) / 2}] $y_a [expr {$x + $l(ax) / 2}] $y_nb
    polycontact $x $y_a h
    rect m1 [expr {$x - 0.215}] [expr {$y_a - 0.105}] [expr {$x + 0.215}] [expr {$y_a + 0.105}]
    stack $x $y_a
}
rect m3 $cell_l [expr {$y_a - 0.1}] $cell_r [expr {$y_a + 0.1}]

# read word line to the NMOS pass gate
rect poly [expr {$x_tn - $l(tn) / 2}] $y_a [expr {$x_tn + $l(tn) / 2}] $y_nb
polycontact $x_tn $y_a h
rect m1 [expr {$x_tn - 0.215}] [expr {$y_a - 0.105}] [expr {$x_tn + 0.215}] [expr {$y_a + 0.105}]
via1 $x_tn $y_a h
rect m2 [expr {$x_tn - 0.1}] [expr {$y_a - 0.1}] [expr {$x_tn + 0.1}] $y_r
via2 $x_tn $y_r h
rect m3 $cell_l [expr {$y_r - 0.1}] $cell_r [expr {$y_r + 0.1}]

# complement read word line to the PMOS pass gate
rect poly [expr {$x_tp - $l(tp) / 2}] $y2 [expr {$x_tp + $l(tp) / 2}] $y_pb
polycontact $x_tp $y2 v
rect m1 [expr {$x_tp - 0.215}] [expr {$y2 - 0.145}] [expr {$x_tp + 0.215}] [expr {$y2 + 0.145}]
stack $x_tp $y2
rect m3 $cell_l [expr {$y2 - 0.1}] $cell_r [expr {$y2 + 0.1}]

# read node between the inverter and the pass gates
rect m1 [expr {$x_rq - 0.08}] [expr {$y_n - 0.08}] [expr {$x_rq + 0.08}] [expr {$y_c(rp) + 0.08}]
rect m1 [expr {$x_rq - 0.08}] [expr {$y_c(tp) - 0.08}] [expr {$x_rq_t + 0.08}] [expr {$y_c(tp) + 0.08}]

# Bit lines on Metal2. The wbl vias sit near the cell's left edge, so their
# caps run along the line and keep Metal1 and Metal2 clear of the next
# column's rbl. Their cuts then lie more than the least via spacing from
# rbl's, which Magic's GDS input would join into one contact.
foreach side {-1 1} {
    set x [expr {$side * $x_w}]
    set xl [expr {$side * $x_wl}]
    set ends [lsort -real [list [expr {$x - $side * 0.13}] [expr {$xl + $side * 0.105}]]]
    rect m1 [lindex $ends 0] [expr {$y_n - 0.105}] [lindex $ends 1] [expr {$y_n + 0.105}]
    via1 $xl $y_n v
    rect m2 [expr {$xl - 0.1}] 0 [expr {$xl + 0.1}] $cell_h
}
foreach {x y} [list $x_rbl_n $y_n $x_rbl_p $y_c(tp)] {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.105}] [expr {$x_rbl + 0.13}] [expr {$y + 0.105}]
    rbl_via $x_rbl $y
}
rect m2 [expr {$x_rbl - 0.1}] 0 [expr {$x_rbl + 0.1}] $cell_h

save bitcell
puts [format "bitcell: %.3f x %.3f um" [expr {$cell_r - $cell_l}] $cell_h]

# read buffer devices
foreach {dev kind} {trp pmos trn nmos kpa pmos kpe pmos kn nmos op pmos on nmos} {
    set dc($dev) [device rb_$dev $kind $w($dev) $l($dev)]
}

# Read buffer rows, drawn like a bit cell row (vss rail at y = 0, vdd rail on
# top) and placed upside down under row 0 so that both share the vss rail.
set f_nb 0.5
set f_ntop [expr {$f_nb + max($w(trn), $w(on), $w(kn))}]
set f_rbl [expr {$f_ntop + 0.24}]
set f_tb [expr {$f_rbl + 0.39}]
set f_rdn [expr {$f_rbl + 0.41}]
set f_pb [expr {$f_rdn + 0.145 + 0.18 + 0.005 + max(0, (0.3 - $w(kpa)) / 2)}]
set f_ptop [expr {$f_pb + max($w(trp), $w(op), $w(kpa), $w(kpe))}]
set foot_h [expr {ceil(($f_ptop + 0.48) * 100) / 100.0}]
set f_well [expr {($f_ntop + $f_pb) / 2}]
foreach dev {trn on kn} { set f_c($dev) [expr {$f_nb + $w($dev) / 2}] }
foreach dev {trp op kpa kpe} { set f_c($dev) [expr {$f_pb + $w($dev) / 2}] }

# read buffer columns: output driver, trip inverter, keepers
set x_out -0.41
set x_b [expr {$x_out - $dc(on)}]
set x_tb [expr {$x_out + 0.51}]
set x_a [expr {$x_tb + $dc(trn)}]
set x_sa [expr {$x_a + $dc(trn)}]
set x_c0 [expr {$x_sa + 0.51}]
set x_kpa [expr {$x_c0 + $dc(kpa)}]
set x_kh [expr {$x_c0 + 2 * $dc(kpa)}]
set x_kpe [expr {$x_kh + $dc(kpe)}]
set x_rp [expr {$x_kh + 2 * $dc(kpe)}]
set x_kn [expr {$x_rp - $dc(kn)}]
set x_kns [expr {$x_rp - 2 * $dc(kn)}]

load readbuf
place rb_on $x_b $f_c(on)
place rb_op $x_b $f_c(op)
place rb_trn $x_a $f_c(trn) h
place rb_trp $x_a $f_c(trp) h
place rb_kpa $x_kpa $f_c(kpa)
place rb_kpe $x_kpe $f_c(kpe)
place rb_kn $x_kn $f_c(kn)

# ties under the rails
rect psd $cell_l -0.15 $cell_r 0.15
rect m1 $cell_l -0.15 $cell_r 0.15
rect nwell $cell_l $f_well $cell_r [expr {$foot_h + 0.45}]
rect nsd [expr {$cell_l + 0.24}] [expr {$foot_h - 0.15}] [expr {$cell_r - 0.24}] [expr {$foot_h + 0.15}]
rect m1 $cell_l [expr {$foot_h - 0.15}] $cell_r [expr {$foot_h + 0.15}]
for {set x [expr {$cell_l + 0.4}]} {$x < $cell_r - 0.4} {set x [expr {$x + 0.6}]} {
    rect psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
    rect nsc [expr {$x - 0.08}] [expr {$foot_h - 0.08}] [expr {$x + 0.08}] [expr {$foot_h + 0.08}]
}

# supplies
foreach x [list [expr {$x_b - $dc(on)}] $x_sa $x_kns] dev {on trn kn} {
    rect m1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] $f_c($dev)
}
foreach x [list [expr {$x_b - $dc(op)}] $x_sa $x_c0] dev {op trp kpa} {
    rect m1 [expr {$x - 0.08}] $f_c($dev) [expr {$x + 0.08}] $foot_h
}
via1 $x_vdd_r $foot_h h

# trip inverter output tb to the output driver and the half keeper
rect m1 [expr {$x_tb - 0.08}] $f_c(trn) [expr {$x_tb + 0.08}] $f_c(trp)
rect poly [expr {$x_b - $l(on) / 2}] [expr {$f_nb + $w(on)}] [expr {$x_b + $l(on) / 2}] $f_pb
rect poly [expr {$x_b - max($l(on), $l(op)) / 2}] [expr {$f_ntop + 0.07}] [expr {$x_b + max($l(on), $l(op)) / 2}] [expr {$f_pb - 0.07}]
polycontact $x_b $f_tb v
rect poly [expr {$x_kpa - $l(kpa) / 2}] $f_tb [expr {$x_kpa + $l(kpa) / 2}] $f_pb
polycontact $x_kpa $f_tb v
rect m1 [expr {$x_b - 0.08}] [expr {$f_tb - 0.08}] [expr {$x_kpa + 0.08}] [expr {$f_tb + 0.08}]

# rbl to the trip inverter gate
rect poly [expr {$x_a - $l(trn) / 2}] [expr {$f_nb + $w(trn)}] [expr {$x_a + $l(trn) / 2}] $f_pb
rect poly [expr {$x_a - max($l(trn), $l(trp)) / 2}] [expr {$f_ntop + 0.07}] [expr {$x_a + max($l(trn), $l(trp)) / 2}] [expr {$f_pb - 0.07}]
set x_ac [expr {$x_tb + 0.08 + 0.18 + 0.08}]
polycontact $x_ac $f_rbl v
rect poly [expr {$x_a - $l(trn) / 2}] [expr {$f_rbl - 0.15}] [expr {$x_ac + 0.15}] [expr {$f_rbl + 0.15}]
rect m1 [expr {$x_ac - 0.08}] [expr {$f_rbl - 0.08}] [expr {$x_rbl + 0.145}] [expr {$f_rbl + 0.08}]
rbl_via $x_rbl $f_rbl

# rbl to the keepers' drains
foreach dev {kn kpe} {
    rect m1 [expr {$x_rp - 0.13}] [expr {$f_c($dev) - 0.105}] [expr {$x_rbl + 0.145}] [expr {$f_c($dev) + 0.105}]
    rbl_via $x_rbl $f_c($dev)
}
rect m2 [expr {$x_rbl - 0.1}] 0 [expr {$x_rbl + 0.1}] [expr {max($f_c(kpe), $f_rbl) + 0.145}]

# half-keeper midpoint, widened to the least Metal1 area
rect m1 [expr {$x_kh - 0.13}] [expr {$f_c(kpa) - 0.08}] [expr {$x_kh + 0.13}] [expr {$f_c(kpa) + 0.27}]

# rd_n on Metal3 to both keeper gates
set lo [expr {max($x_kn - $l(kn) / 2, $x_kpe - $l(kpe) / 2)}]
set hi [expr {min($x_kn + $l(kn) / 2, $x_kpe + $l(kpe) / 2)}]
rect poly $lo [expr {$f_nb + $w(kn)}] $hi $f_pb
polycontact $x_kpe $f_rdn h
rect m1 [expr {$x_kpe - 0.215}] [expr {$f_rdn - 0.145}] [expr {$x_kpe + 0.215}] [expr {$f_rdn + 0.145}]
stack $x_kpe $f_rdn
rect m3 $cell_l [expr {$f_rdn - 0.1}] $cell_r [expr {$f_rdn + 0.1}]

# bit_out down to the column edge on Metal2
foreach dev {on op} {
    via1 $x_out $f_c($dev) v
}
rect m2 [expr {$x_out - 0.1}] [expr {$f_c(on) - 0.145}] [expr {$x_out + 0.1}] [expr {$foot_h + 0.15}]

# lines that pass to the column edge
foreach x [list [expr {-$x_wl}] 0 $x_wl $x_vdd_r] {
    rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$foot_h + 0.15}]
}

save readbuf
puts [format "readbuf: %.3f x %.3f um" [expr {$cell_r - $cell_l}] $foot_h]

# column: read buffer at the foot, then rows 0 to 15, odd rows mirrored
load column
place readbuf 0 0 v
for {set r 0} {$r < $rows} {incr r} {
    if {$r % 2 == 0} {
        place bitcell 0 [expr {$r * $cell_h}]
    } else {
        place bitcell 0 [expr {($r + 1) * $cell_h}] v
    }
}

# y in the column of a y in row r
proc row_y {r y} {
    global cell_h
    if {$r % 2 == 0} {
        return [expr {$r * $cell_h + $y}]
    }
    return [expr {($r + 1) * $cell_h - $y}]
}

# port labels: row lines at the left edge, column lines at the foot
set x_edge [expr {$cell_l + 0.1}]
for {set r 0} {$r < $rows} {incr r} {
    tag wwl$r m3 $x_edge [row_y $r $y_a]
    tag rwl$r m3 $x_edge [row_y $r $y_r]
    tag rwl_b$r m3 $x_edge [row_y $r $y2]
}
set y_foot [expr {-$foot_h}]
tag rd_n m3 $x_edge [expr {-$f_rdn}]
tag wbl m2 [expr {-$x_wl}] $y_foot
tag wbl_b m2 $x_wl $y_foot
tag vss m2 0 $y_foot
tag vdd m2 $x_vdd_r $y_foot
tag bit_out m2 $x_out $y_foot

# labels on the nets that benches probe: cell nodes and the read bit line
for {set r 0} {$r < $rows} {incr r} {
    tag xc${r}_q m1 [expr {-$bar_in - 0.08}] [row_y $r $y1]
    tag xc${r}_q_b m1 [expr {$bar_in + 0.08}] [row_y $r $y1]
}
tag rbl m2 $x_rbl [expr {-0.5}]

finish_layout column
quit -noprompt
