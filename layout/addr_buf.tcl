# sram16x16 address buffer layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# the drawn devices: name here, netlist, device there
read_sizes {
    an_n addr_buf.spi xan_n  an_p addr_buf.spi xan_p
    a_n addr_buf.spi xa_n    a_p addr_buf.spi xa_p
}

start_layout addr_buf {ab_*.mag}

set prefix ab_
set n_band 0.66
set p_band 0.78
source [file join $root layout buffer.tcl]

# fold the devices
fold an_n nmos $w(an_n) $n_band
fold an_p pmos $w(an_p) $p_band
fold a_n nmos $w(a_n) $n_band
fold a_p pmos $w(a_p) $p_band
set n_top [expr {$n_bot + max($wf(an_n), $wf(a_n))}]
set p_bot [expr {$n_top + $gap}]
set y_g [expr {$n_top + $gap / 2}]
if {$p_bot + max($wf(an_p), $wf(a_p)) > $p_lim + 1e-6} {
    error "addr_buf: the p band does not fit the row"
}

load addr_buf

# place the a_n stage, then the a stage one contact pitch on
set x_in 0.49
set x_n [expr {$x_in + 0.11}]
set x_n_end [inverter $x_n an_n an_p]
set x_a [expr {$x_n_end + 0.51}]
inverter $x_a a_n a_p

# run the a_n bus on to the a stage's input
rect m1 [expr {$x_n + $pitch(an_n) - 0.08}] [expr {$y_g - 0.1}] [expr {$x_a + 0.22}] [expr {$y_g + 0.1}]

# Output columns: a turns up past the last PMOS contact to its track, and a_n
# crosses the a stage on Metal2 to a via past the last NMOS contact.
set x_out [expr {$x_a + $nf(a_p) * $pitch(a_p) + 0.39}]
set x_via [expr {$x_a + $nf(a_n) * $pitch(a_n) + 0.415}]
set x_join $x_n_end
set cell_w [expr {0.6 * ceil(max($x_out + 0.38, $x_via + 0.405) / 0.6 - 1e-6)}]

# supplies and ties
supplies $cell_w

# bring addr down from its Metal3 pin to the first gate bar
input_pin $x_in
stack $x_in $y_g

# turn a up to its track
rect m1 [expr {$x_a + $pitch(a_n) - 0.08}] [expr {$y_g - 0.1}] [expr {$x_out + 0.08}] [expr {$y_g + 0.1}]
rect m1 [expr {$x_out - 0.08}] [expr {$y_g - 0.1}] [expr {$x_out + 0.08}] 2.25
rect m1 [expr {$x_out - 0.08}] 2.05 $cell_w 2.25

# carry a_n over the a stage on Metal2
via1 $x_join $y_g h
rect m2 [expr {$x_join - 0.1}] 0.7 [expr {$x_join + 0.1}] $y_g
rect m2 [expr {$x_join - 0.1}] 0.7 [expr {$x_via + 0.1}] 0.9
via1 $x_via 0.8 v
rect m1 [expr {$x_via - 0.105}] 0.7 $cell_w 0.9

# label the ports
tag addr m3 0.1 1.25
tag a_n m1 [expr {$cell_w - 0.1}] 0.8
tag a m1 [expr {$cell_w - 0.1}] 2.15
tag vss m1 [expr {$cell_w / 2}] 0
tag vdd m1 [expr {$cell_w / 2}] $row_h

finish_layout addr_buf
quit -noprompt
