# sram16x16 write driver layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# the drawn devices: name here, netlist, device there
set triples {}
foreach stage {1 2 3 4} {
    foreach device {n1 n0 p1 p0} {
        lappend triples delay${stage}_$device write_drv.spi xdelay${stage}_$device
    }
}
foreach device {data_n_n data_n_p wbl_n wbl_p comp_n_n comp_n_p comp_n comp_p wbl_b_n wbl_b_p} {
    lappend triples $device write_drv.spi x$device
}
read_sizes $triples

# rules used below, from SG13G2 Layout Rules Rev. 0.4
set active_space 0.21
set diff_extension 0.23
set endcap 0.18
set poly_active 0.07
set well_active 0.31
set metal_space 0.21
set select_gate 0.3

# Gates keep 0.3 of pSD (pSD.i, pSD.j) and 0.03 more (pSD.c1, pSD.d1) from
# the ties. At 0.03 Magic's GDS left a 5 nm pSD sliver against the vdd tie
# (pSD.a), so 0.08 is drawn.
set select_tie 0.08

# Tracks clear the row contacts' Metal1 by 0.18 under a via pad and sit far
# enough apart that contact pads on both keep Gat.b.
set track_clear 0.26
set track_pitch 0.48
set tap_gap [expr {0.15 + $active_space}]
set contact_step [expr {0.3 + $active_space}]
set pad_reach 0.27

# cell edges, as the column's; rails join the neighbours, wells keep NW.b
set cell_l -1.505
set cell_r 4.11
set well_l [expr {$cell_l + $well_active}]
set well_r [expr {$cell_r - $well_active}]

# lines shared with the column's foot and the top level
set x_wbl -1.30
set x_wbl_b 1.30
set x_vss 0
set x_vdd 1.755
set x_bit 0.65

# lanes that cross the rails between tiers
set x_delay2 [expr {$x_vdd + 0.2 + $metal_space}]
set x_delay4 $x_bit
set x_data_n [expr {$x_wbl + 0.2 + $metal_space}]

start_layout write_drv {wd_*.mag}

# Draw one finger with the kit's generator, which rounds widths to 10 nm:
# the device is drawn at the even width below and the rest is painted as a
# strip along the gate's upper end, clear of the contacts.
proc finger {cell kind width length {pitch 0}} {
    global shape diff_extension endcap
    set even [expr {floor($width / 0.01 + 1e-6) * 0.01}]
    set extra [expr {round(($width - $even) / 0.005) * 0.005}]
    load $cell
    box values -20 -20 20 20
    erase *
    box values 0 0 0 0
    set options {}
    if {$pitch > 0} {
        lappend options gate_to_diffcont [expr {$pitch - $length / 2}]
    }
    set contact [device $cell $kind $even $length {*}$options]
    if {$extra > 0} {
        load $cell
        set half [expr {$length / 2}]
        set top [expr {$even / 2}]
        set diff [expr {$kind eq "nmos" ? "ndiff" : "pdiff"}]
        rect $kind [expr {-$half}] $top $half [expr {$top + $extra}]
        rect $diff [expr {-$half - $diff_extension}] $top [expr {-$half}] [expr {$top + $extra}]
        rect $diff $half $top [expr {$half + $diff_extension}] [expr {$top + $extra}]
        rect poly [expr {-$half}] [expr {$top + $extra}] $half [expr {$top + $extra + $endcap}]
        save $cell
    }
    set shape($cell) [list $kind $width $length $contact [expr {-$even / 2}] [expr {$even / 2 + $extra}]]
    return $contact
}

# Draw the devices of one gate column at a common contact distance, so that
# their contacts line up, and return it
proc line_up {cells} {
    global shape
    set pitch 0
    foreach cell $cells {
        set pitch [expr {max($pitch, [lindex $shape($cell) 3])}]
    }
    foreach cell $cells {
        lassign $shape($cell) kind width length contact
        if {$contact < $pitch - 1e-6} {
            finger $cell $kind $width $length $pitch
        }
    }
    return $pitch
}

# lowest and highest y of a drawn device's diffusion
proc diff_span {cell} {
    set channel [open $cell.mag]
    set text [read $channel]
    close $channel
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> up down]} {
        set unit [expr {0.01 * $up / $down}]
    }
    set low 1e9
    set high -1e9
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {$layer in {ndiff pdiff ndiffc pdiffc nmos pmos}
            && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set low [expr {min($low, $y1 * $unit)}]
            set high [expr {max($high, $y2 * $unit)}]
        }
    }
    return [list $low $high]
}

# y of the rows, tracks, well edge and vdd rail of a tier drawn upright, with
# its vss rail at y = 0
proc rows {ncells pcells} {
    global shape tap_gap endcap poly_active well_active track_clear track_pitch
    global select_gate select_tie pad_reach
    set n_low 1e9
    set n_high -1e9
    set gate_low 1e9
    foreach cell $ncells {
        lassign [diff_span $cell] low high
        set n_low [expr {min($n_low, $low)}]
        set n_high [expr {max($n_high, $high)}]
        set gate_low [expr {min($gate_low, [lindex $shape($cell) 4])}]
    }
    set p_low 1e9
    set p_high -1e9
    set gate_high -1e9
    foreach cell $pcells {
        lassign [diff_span $cell] low high
        set p_low [expr {min($p_low, $low)}]
        set p_high [expr {max($p_high, $high)}]
        set gate_high [expr {max($gate_high, [lindex $shape($cell) 5])}]
    }
    set rail_edge 0.15
    set poly_gap [expr {$rail_edge + $poly_active + $endcap}]
    set select_gap [expr {$rail_edge + $select_tie + $select_gate}]
    set pad_gap [expr {$rail_edge + 0.18 + $pad_reach}]
    set yn [g [expr {max($tap_gap - $n_low, $poly_gap - $gate_low, $select_gap - $gate_low, $pad_gap)}]]
    set n_top [expr {$yn + $n_high}]
    set t1 [g [expr {$n_top + $track_clear}]]
    set t2 [g [expr {$t1 + $track_pitch}]]
    set p_bottom [expr {max($t2 + $track_clear, $n_top + 2 * $well_active)}]
    set yp [g [expr {$p_bottom - $p_low}]]
    set top [expr {max($yp + $p_high + $tap_gap, $yp + $gate_high + $poly_gap,
        $yp + $gate_high + $select_gap, $yp + $pad_gap)}]
    set top [expr {ceil($top / 0.01 - 1e-6) * 0.01}]
    return [dict create yn $yn yp $yp t1 $t1 t2 $t2 n_top $n_top p_bottom $p_bottom \
        well [g [expr {($n_top + $p_bottom) / 2}]] top $top]
}

# vss rail at y = 0 and vdd rail at the top, with their ties and the well;
# the ties stop short of the edges to keep apart from the neighbours' (pSD.b)
# and inside the well (NW.e)
proc rails {tier} {
    global cell_l cell_r well_l well_r x_vss x_vdd
    set top [dict get $tier top]
    rect m1 $cell_l -0.15 $cell_r 0.15
    rect m1 $cell_l [expr {$top - 0.15}] $cell_r [expr {$top + 0.15}]
    rect psd [expr {$cell_l + 0.3}] -0.15 [expr {$cell_r - 0.3}] 0.15
    rect nsd [expr {$well_l + 0.24}] [expr {$top - 0.15}] [expr {$well_r - 0.24}] [expr {$top + 0.15}]
    rect nwell $well_l [dict get $tier well] $well_r [expr {$top + 0.45}]

    # tie contacts, kept off the supply vias
    for {set x [expr {$cell_l + 0.5}]} {$x < $cell_r - 0.5} {set x [expr {$x + 0.6}]} {
        if {abs($x - $x_vss) < 0.3 || abs($x - $x_vdd) < 0.3} {
            continue
        }
        rect psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
        if {$x > $well_l + 0.4 && $x < $well_r - 0.4} {
            rect nsc [expr {$x - 0.08}] [expr {$top - 0.08}] [expr {$x + 0.08}] [expr {$top + 0.08}]
        }
    }
}

# poly of one gate column, from the NMOS gate across the gap to the PMOS gate
proc gate {tier x ncell pcell} {
    global shape poly_active
    lassign $shape($ncell) - - n_length - - n_gate_top
    lassign $shape($pcell) - - p_length - p_gate_bottom
    set wide [expr {max($n_length, $p_length)}]
    set low [expr {[dict get $tier n_top] + $poly_active}]
    set high [expr {[dict get $tier p_bottom] - $poly_active}]
    rect poly [expr {$x - $n_length / 2}] [expr {[dict get $tier yn] + $n_gate_top}] [expr {$x + $n_length / 2}] $low
    rect poly [expr {$x - $wide / 2}] $low [expr {$x + $wide / 2}] $high
    rect poly [expr {$x - $p_length / 2}] $high [expr {$x + $p_length / 2}] [expr {[dict get $tier yp] + $p_gate_bottom}]
}

# poly along a track from x1 to x2, as tall as a contact's pad
proc bridge {x1 x2 y} {
    rect poly [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc track {x1 x2 y} {
    rect m1 [expr {min($x1, $x2) - 0.08}] [expr {$y - 0.08}] [expr {max($x1, $x2) + 0.08}] [expr {$y + 0.08}]
}

# a via and its track to x, as tall as the via's Metal1 pad to leave no notch
proc via_track {x y dir to} {
    via1 $x $y $dir
    set half [expr {$dir eq "v" ? 0.145 : 0.105}]
    rect m1 [expr {min($x, $to) - 0.08}] [expr {$y - $half}] [expr {max($x, $to) + 0.08}] [expr {$y + $half}]
}

proc upright {x y1 y2} {
    rect m1 [expr {$x - 0.08}] [expr {min($y1, $y2)}] [expr {$x + 0.08}] [expr {max($y1, $y2)}]
}

# source contacts of both rows to their rails
proc supply {tier x} {
    upright $x 0 [dict get $tier yn]
    upright $x [dict get $tier yp] [dict get $tier top]
}

# drain contacts of both rows joined across the gap
proc output {tier x} {
    upright $x [dict get $tier yn] [dict get $tier yp]
}

# one stacked delay stage: drain, gate 1, midpoint, gate 0, source, with
# x running from the drain by step (negative to run left)
proc stack {tier stage drain step} {
    global pad_reach
    set yn [dict get $tier yn]
    set yp [dict get $tier yp]
    foreach index {1 0} offset {1 3} {
        set x [expr {$drain + $offset * $step}]
        place wd_delay${stage}_n$index $x $yn
        place wd_delay${stage}_p$index $x $yp
        gate $tier $x wd_delay${stage}_n$index wd_delay${stage}_p$index
    }
    output $tier $drain
    supply $tier [expr {$drain + 4 * $step}]

    # midpoint pads grown toward the rails to the least Metal1 area
    set x [expr {$drain + 2 * $step}]
    rect m1 [expr {$x - 0.13}] [expr {$yn - $pad_reach}] [expr {$x + 0.13}] $yn
    rect m1 [expr {$x - 0.13}] $yp [expr {$x + 0.13}] [expr {$yp + $pad_reach}]
}

# one inverter: source, gate, drain
proc inverter {tier source step ncell pcell} {
    set x [expr {$source + $step}]
    place $ncell $x [dict get $tier yn]
    place $pcell $x [dict get $tier yp]
    gate $tier $x $ncell $pcell
    supply $tier $source
    output $tier [expr {$source + 2 * $step}]
}

# one two-finger driver: source, gate, drain, gate, source
proc driver {tier source step ncells pcells} {
    foreach ncell $ncells pcell $pcells offset {1 3} {
        set x [expr {$source + $offset * $step}]
        place $ncell $x [dict get $tier yn]
        place $pcell $x [dict get $tier yp]
        gate $tier $x $ncell $pcell
    }
    supply $tier $source
    supply $tier [expr {$source + 4 * $step}]
    output $tier [expr {$source + 2 * $step}]
}

# gates x1 to x2 joined along a track, with their contact at x
proc input {x1 x2 y x} {
    bridge $x1 $x2 $y
    polycontact $x $y h
}

# devices, each drawn once
foreach name [array names w] {
    if {[string match wbl* $name]} {
        continue
    }
    set kind [expr {[regexp {_n[01]?$} $name] ? "nmos" : "pmos"}]
    finger wd_$name $kind $w($name) $l($name)
}

# driver fingers: two of each device, the second taking the odd 5 nm
foreach name {wbl_n wbl_p wbl_b_n wbl_b_p} {
    set kind [expr {[string match *_n $name] ? "nmos" : "pmos"}]
    set base [expr {floor($w($name) / 2 / 0.01 + 1e-6) * 0.01}]
    finger wd_${name}0 $kind $base $l($name)
    finger wd_${name}1 $kind [expr {$w($name) - $base}] $l($name)
}

# common pitch of each gate column
foreach stage {1 2 3 4} {
    set pitch(delay$stage) [line_up [lmap name {n1 n0 p1 p0} {string cat wd_delay${stage}_ $name}]]
}
set pitch(data_n) [line_up {wd_data_n_n wd_data_n_p}]
set pitch(comp_n) [line_up {wd_comp_n_n wd_comp_n_p}]
set pitch(comp) [line_up {wd_comp_n wd_comp_p}]
set pitch(wbl) [line_up {wd_wbl_n0 wd_wbl_n1 wd_wbl_p0 wd_wbl_p1}]
set pitch(wbl_b) [line_up {wd_wbl_b_n0 wd_wbl_b_n1 wd_wbl_b_p0 wd_wbl_b_p1}]

# tier 1: delay stages 1 and 2 about a shared source
set tier1 [rows {wd_delay1_n1 wd_delay1_n0 wd_delay2_n1 wd_delay2_n0} \
    {wd_delay1_p1 wd_delay1_p0 wd_delay2_p1 wd_delay2_p0}]
set t1 [dict get $tier1 t1]
set t2 [dict get $tier1 t2]
set source [expr {$x_bit + 2 * $pitch(delay1)}]
set out1 [expr {$source - 4 * $pitch(delay1)}]
set out2 [expr {$source + 4 * $pitch(delay2)}]
set mid2 [expr {$source + 2 * $pitch(delay2)}]
load wd_tier1
rails $tier1
stack $tier1 1 $out1 $pitch(delay1)
stack $tier1 2 $out2 [expr {-$pitch(delay2)}]

# bit_in from below to stage 1 on the upper track
set x [expr {$source - $pitch(delay1)}]
input [expr {$source - 3 * $pitch(delay1)}] $x $t2 $x
via_track $x_bit $t2 h $x

# delay1 to stage 2 on the lower track
input [expr {$source + $pitch(delay2)}] [expr {$source + 3 * $pitch(delay2)}] $t1 $mid2
track $out1 $mid2 $t1

# delay2 up its lane
via_track $x_delay2 $t2 v $out2
save wd_tier1
puts [format "wd_tier1: %.2f um tall" [dict get $tier1 top]]

# tier 2, placed upside down: delay stages 4 and 3 about a shared source
set tier2 [rows {wd_delay3_n1 wd_delay3_n0 wd_delay4_n1 wd_delay4_n0} \
    {wd_delay3_p1 wd_delay3_p0 wd_delay4_p1 wd_delay4_p0}]
set t1 [dict get $tier2 t1]
set t2 [dict get $tier2 t2]
set out4 $x_delay4
set source [expr {$out4 + 4 * $pitch(delay4)}]
set out3 [expr {$source + 4 * $pitch(delay3)}]
set mid3 [expr {$source + 2 * $pitch(delay3)}]
set mid4 [expr {$source - 2 * $pitch(delay4)}]
load wd_tier2
rails $tier2
stack $tier2 4 $out4 $pitch(delay4)
stack $tier2 3 $out3 [expr {-$pitch(delay3)}]

# delay2 from below to stage 3 on the track next to the PMOS row
input [expr {$source + $pitch(delay3)}] [expr {$source + 3 * $pitch(delay3)}] $t2 $mid3
via_track $x_delay2 $t2 v $mid3

# delay3 to stage 4 on the other track
input [expr {$source - 3 * $pitch(delay4)}] [expr {$source - $pitch(delay4)}] $t1 $mid4
track $out3 $mid4 $t1

# delay4 up its lane
via1 $out4 $t1 h
save wd_tier2
puts [format "wd_tier2: %.2f um tall" [dict get $tier2 top]]

# tier 3: data_n, comp_n and comp inverters
set tier3 [rows {wd_data_n_n wd_comp_n_n wd_comp_n} {wd_data_n_p wd_comp_n_p wd_comp_p}]
set t1 [dict get $tier3 t1]
set t2 [dict get $tier3 t2]
set source_data $x_delay4
set source_comp_n [expr {$source_data + $contact_step}]
set drain_comp_n [expr {$source_comp_n + 2 * $pitch(comp_n)}]
set source_comp [expr {$drain_comp_n + $contact_step}]
set drain_data [expr {$source_data - 2 * $pitch(data_n)}]
set x_comp [expr {$source_comp + 2 * $pitch(comp)}]
load wd_tier3
rails $tier3
inverter $tier3 $source_data [expr {-$pitch(data_n)}] wd_data_n_n wd_data_n_p
inverter $tier3 $source_comp_n $pitch(comp_n) wd_comp_n_n wd_comp_n_p
inverter $tier3 $source_comp $pitch(comp) wd_comp_n wd_comp_p

# delay4 from below to both first gates
via1 $source_data $t1 h
upright $source_data $t1 $t2
input [expr {$source_data - $pitch(data_n)}] [expr {$source_comp_n + $pitch(comp_n)}] $t2 $source_data

# data_n up its lane
via_track $x_data_n $t1 v $drain_data

# comp_n to the comp inverter
input $source_comp [expr {$source_comp + $pitch(comp)}] $t1 $source_comp
track $drain_comp_n $source_comp $t1

# comp up its lane
via1 $x_comp $t2 h
save wd_tier3
puts [format "wd_tier3: %.2f um tall" [dict get $tier3 top]]

# tier 4, placed upside down: wbl and wbl_b drivers
set tier4 [rows {wd_wbl_n0 wd_wbl_n1 wd_wbl_b_n0 wd_wbl_b_n1} {wd_wbl_p0 wd_wbl_p1 wd_wbl_b_p0 wd_wbl_b_p1}]
set t1 [dict get $tier4 t1]
set t2 [dict get $tier4 t2]
set source_wbl [expr {$x_data_n + 0.3}]
set drain_wbl [expr {$source_wbl + 2 * $pitch(wbl)}]
set source_wbl_b [expr {$source_wbl + 4 * $pitch(wbl) + $contact_step}]
set drain_wbl_b [expr {$source_wbl_b + 2 * $pitch(wbl_b)}]
set end_wbl_b [expr {$source_wbl_b + 4 * $pitch(wbl_b)}]
load wd_tier4
rails $tier4
driver $tier4 $source_wbl $pitch(wbl) {wd_wbl_n0 wd_wbl_n1} {wd_wbl_p0 wd_wbl_p1}
driver $tier4 $source_wbl_b $pitch(wbl_b) {wd_wbl_b_n0 wd_wbl_b_n1} {wd_wbl_b_p0 wd_wbl_b_p1}

# data_n and comp from below to the driver gates
input $source_wbl [expr {$source_wbl + 3 * $pitch(wbl)}] $t2 $source_wbl
via_track $x_data_n $t2 v $source_wbl
input [expr {$source_wbl_b + $pitch(wbl_b)}] $end_wbl_b $t2 $end_wbl_b
via_track $x_comp $t2 h $end_wbl_b

# bit lines up to the top edge
via_track $x_wbl $t1 v $drain_wbl
via_track $x_wbl_b $t1 v $drain_wbl_b
save wd_tier4
puts [format "wd_tier4: %.2f um tall" [dict get $tier4 top]]

# write_drv: tiers from the bottom, the second and fourth upside down
set base1 0.18
set base2 [expr {$base1 + [dict get $tier1 top] + [dict get $tier2 top]}]
set base3 $base2
set base4 [expr {$base3 + [dict get $tier3 top] + [dict get $tier4 top]}]
set height [expr {$base4 + 0.18}]

# y in the cell of a y in a tier
proc at {tier y} {
    global base1 base2 base3 base4
    switch $tier {
        1 { return [expr {$base1 + $y}] }
        2 { return [expr {$base2 - $y}] }
        3 { return [expr {$base3 + $y}] }
        4 { return [expr {$base4 - $y}] }
    }
}

proc lane {x y1 y2} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

load write_drv
place wd_tier1 0 $base1
place wd_tier2 0 $base2 v
place wd_tier3 0 $base3
place wd_tier4 0 $base4 v

# lanes between tiers
lane $x_bit 0 [at 1 [dict get $tier1 t2]]
lane $x_delay2 [at 1 [dict get $tier1 t2]] [at 2 [dict get $tier2 t2]]
lane $x_delay4 [at 2 [dict get $tier2 t1]] [at 3 [dict get $tier3 t1]]
lane $x_data_n [at 3 [dict get $tier3 t1]] [at 4 [dict get $tier4 t2]]
lane $x_comp [at 3 [dict get $tier3 t2]] [at 4 [dict get $tier4 t2]]
lane $x_wbl [at 4 [dict get $tier4 t1]] $height
lane $x_wbl_b [at 4 [dict get $tier4 t1]] $height

# supply lines through every rail
lane $x_vss 0 $height
lane $x_vdd 0 $height
foreach y [list $base1 $base2 $base4] {
    via1 $x_vss $y v
}
foreach y [list [at 1 [dict get $tier1 top]] [at 3 [dict get $tier3 top]]] {
    via1 $x_vdd $y v
}

# ports
tag bit_in m2 $x_bit 0.1
tag wbl m2 $x_wbl [expr {$height - 0.1}]
tag wbl_b m2 $x_wbl_b [expr {$height - 0.1}]
tag vss m2 $x_vss [expr {$height - 0.1}]
tag vdd m2 $x_vdd [expr {$height - 0.1}]

finish_layout write_drv
quit -noprompt
