# sram16x16 read strobe buffer layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# the drawn devices: name here, netlist, device there
read_sizes {
    rd_n_n strobe_rd.spi xrd_n_n  rd_n_p strobe_rd.spi xrd_n_p
    rd_i_n strobe_rd.spi xrd_i_n  rd_i_p strobe_rd.spi xrd_i_p
}

start_layout strobe_rd {srd_*.mag}

# Two rows, the upper one mirrored, each holding half of every device.
set prefix srd_
set n_band 0.55
set p_band 0.89
source [file join $root layout buffer.tcl]

# fold half of each device into each row
foreach {dev kind band} [list rd_n_n nmos $n_band rd_n_p pmos $p_band rd_i_n nmos $n_band rd_i_p pmos $p_band] {
    fold $dev $kind [expr {$w($dev) / 2}] $band
}
set n_top [expr {$n_bot + max($wf(rd_n_n), $wf(rd_i_n))}]
set p_bot [expr {$n_top + $gap}]
set y_g [expr {$n_top + $gap / 2}]
if {$p_bot + max($wf(rd_n_p), $wf(rd_i_p)) > $p_lim + 1e-6} {
    error "strobe_rd: the p band does not fit the row"
}

# find the x of the stages and of the columns that leave them
set x_in 0.49
set x_n [expr {$x_in + 0.11}]
set x_n_end [expr {$x_n + max($nf(rd_n_n) * $pitch(rd_n_n), $nf(rd_n_p) * $pitch(rd_n_p))}]
set x_i [expr {$x_n_end + 0.51}]
set x_out [expr {$x_i + $nf(rd_i_p) * $pitch(rd_i_p) + 0.39}]
set x_via [expr {$x_i + $nf(rd_i_n) * $pitch(rd_i_n) + 0.415}]
set x_join $x_n_end
set x_tie [g [expr {($x_in + $x_join) / 2}]]
set cell_w [expr {0.6 * ceil(max($x_out + 0.38, $x_via + 0.405) / 0.6 - 1e-6)}]

load srd_row

# place the rd_n stage, then the rd_i stage
inverter $x_n rd_n_n rd_n_p
inverter $x_i rd_i_n rd_i_p

# run the rd_n bus on to the rd_i stage's input, the rd_i bus past its last PMOS
rect m1 [expr {$x_n + $pitch(rd_n_n) - 0.08}] [expr {$y_g - 0.1}] [expr {$x_i + 0.22}] [expr {$y_g + 0.1}]
rect m1 [expr {$x_i + $pitch(rd_i_n) - 0.08}] [expr {$y_g - 0.1}] [expr {$x_out + 0.08}] [expr {$y_g + 0.1}]

# supplies and ties
supplies $cell_w

# drop vias for the lines that join the rows: rd, rd_n, rd_i and vss
via1 $x_in $y_g h
via1 $x_join $y_g h
via1 $x_out $y_g h
via1 $x_tie 0 h

save srd_row

load strobe_rd
set top [expr {2 * $row_h}]
place srd_row 0 0
place srd_row 0 $top v

# join the rows on Metal2
foreach x [list $x_in $x_out] {
    rect m2 [expr {$x - 0.1}] $y_g [expr {$x + 0.1}] [expr {$top - $y_g}]
}
rect m2 [expr {$x_join - 0.1}] 0.7 [expr {$x_join + 0.1}] [expr {$top - $y_g}]
rect m2 [expr {$x_tie - 0.1}] 0 [expr {$x_tie + 0.1}] $top

# bring rd down from its Metal3 pin to the lower row's first gate bar
input_pin $x_in
via2 $x_in $y_g h

# turn rd_i up to its track in the lower row
rect m1 [expr {$x_out - 0.08}] [expr {$y_g - 0.1}] [expr {$x_out + 0.08}] 2.25
rect m1 [expr {$x_out - 0.08}] 2.05 $cell_w 2.25

# carry rd_n over the lower rd_i stage on Metal2
rect m2 [expr {$x_join - 0.1}] 0.7 [expr {$x_via + 0.1}] 0.9
via1 $x_via 0.8 v
rect m1 [expr {$x_via - 0.105}] 0.7 $cell_w 0.9

# label the ports
tag rd m3 0.1 1.25
tag rd_n m1 [expr {$cell_w - 0.1}] 0.8
tag rd_i m1 [expr {$cell_w - 0.1}] 2.15
tag vss m1 [expr {$cell_w / 2}] 0
tag vdd m1 [expr {$cell_w / 2}] $row_h

finish_layout strobe_rd
quit -noprompt
