* cell margins
* Hold SNM by the rotated-axis method: for each u the two controlled-source loops
* find v on each half's transfer curve, and the smaller lobe's largest |v1 - v2|
* over root 2 is the side of the largest square. Both loops have an inverter's
* negative gain, so each DC point is unique.
* Write margin: the cell holds q = 1 with wbl low while wwl rises; the margin is
* vdd minus the wwl level at which q falls through vdd/2.

.include ip/bitcell.spi

.param rt2 = 1.41421356237

vsup  vdd 0 {vdd}
vgnd  vss 0 0

* hold SNM: two halves of one cell, loop opened
vwlh  wlh 0 0
xha   ya xa wbla wlh vdd vss bit_half
xhb   xb yb wblb wlh vdd vss bit_half
vbla  wbla 0 {vdd}
vblb  wblb 0 {vdd}
* one DC sweep drives both experiments: s from 0 to 1
vs    s 0 0
eu    u 0 vol = '(2*v(s) - 1)*vdd/rt2'
* half A: input x = (u+v1)/rt2, output y = ya, v1 = u + rt2*ya
ex1   xa  0 vol = '(v(u) + v(v1))/rt2'
ev1   v1  0 vol = 'v(u) + rt2*v(ya)'
* half B: input y = (v2-u)/rt2, output x = xb, v2 = rt2*xb - u
ey2   yb  0 vol = '(v(v2) - v(u))/rt2'
ev2   v2  0 vol = 'rt2*v(xb) - v(u)'

* write margin: one cell, word line swept
xc    wbl wbl_b wwl rwl rwl_b rbl vdd vss bitcell
vwbl  wbl   0 0
vwblb wbl_b 0 {vdd}
ewwl  wwl   0 vol = 'v(s)*vdd'
vrwl  rwl   0 0
vrwlb rwl_b 0 {vdd}
vrbl  rbl   0 0
.nodeset v(xc.q)={vdd} v(xc.q_b)=0

.dc vs 0 1 0.5m
.meas dc lobe_a max par('v(v1) - v(v2)')
.meas dc lobe_b max par('v(v2) - v(v1)')
.meas dc hold_snm_mv param = '1000*min(lobe_a, lobe_b)/rt2'

.meas dc wwl_flip find v(wwl) when v(xc.q) = '0.5*vdd' fall = 1
.meas dc write_margin_mv param = '1000*(vdd - wwl_flip)'
