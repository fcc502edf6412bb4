* hold butterfly
* The hold SNM loops of the margins bench, with both transfer curves written
* to butterfly.data in the run folder. The rotated sweep moves along x - y,
* so the steep parts of the curves are sampled as finely as the flat parts.

.include ip/bitcell.spi

.param rt2 = 1.41421356237

vsup  vdd 0 {vdd}
vgnd  vss 0 0

* two halves of one cell, loop opened
vwlh  wlh 0 0
xha   ya xa wbla wlh vdd vss bit_half
xhb   xb yb wblb wlh vdd vss bit_half
vbla  wbla 0 {vdd}
vblb  wblb 0 {vdd}
vs    s 0 0
eu    u 0 vol = '(2*v(s) - 1)*vdd/rt2'
ex1   xa  0 vol = '(v(u) + v(v1))/rt2'
ev1   v1  0 vol = 'v(u) + rt2*v(ya)'
ey2   yb  0 vol = '(v(v2) - v(u))/rt2'
ev2   v2  0 vol = 'rt2*v(xb) - v(u)'

* In batch mode ngspice runs a dot analysis and then the control block again,
* and the second pass fails a param measure, so the sweep and the margin are
* taken here.
.control
set wr_singlescale
set wr_vecnames
dc vs 0 1 0.5m
let lobe_a = vecmax(v(v1) - v(v2))
let lobe_b = vecmax(v(v2) - v(v1))
let butterfly_snm_mv = 1000*min(lobe_a, lobe_b)/sqrt(2)
print butterfly_snm_mv
wrdata butterfly.data v(xa) v(ya) v(xb) v(yb)
.endc

.end
