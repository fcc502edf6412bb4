write driver data delay bench

.include ../ip/sizes.spi
.include ../ip/write_drv.spi

* supplies: the driver's own, and one for the input buffer
vsup vdd 0 {vdd}
vbench bench 0 {vdd}

* bit_in rises at 0.5 ns and falls at 3 ns, 50 ps edges
vbit bit_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 3n {vdd} 3.05n 0)
xbuf bit_in bit_src bench 0 sg13g2_buf_2

xdut bit_in wbl wbl_b vdd 0 write_drv

* Bit line loads as in the drawn column: the drains of its 16 access NMOS
* (bit_half.spi, 0.30 x 0.13 um, word lines low), half of the cells holding
* a zero and half a one, and the column's extracted wire (doc/budget.md,
* wbl 9.0 fF, wbl_b 18.0 fF).
xwbl0 wbl 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl1 wbl 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl2 wbl 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl3 wbl 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl4 wbl 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl5 wbl 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl6 wbl 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl7 wbl 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl8 wbl 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl9 wbl 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl10 wbl 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl11 wbl 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl12 wbl 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl13 wbl 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl14 wbl 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl15 wbl 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
cwbl wbl 0 9.0f
xwbl_b0 wbl_b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b1 wbl_b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b2 wbl_b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b3 wbl_b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b4 wbl_b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b5 wbl_b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b6 wbl_b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b7 wbl_b 0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b8 wbl_b 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b9 wbl_b 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b10 wbl_b 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b11 wbl_b 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b12 wbl_b 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b13 wbl_b 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b14 wbl_b 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
xwbl_b15 wbl_b 0 vdd 0 sg13_lv_nmos w=0.30u l=0.13u
cwbl_b wbl_b 0 18.0f

.tran 20p 5.5n
.save v(bit_in) v(wbl) v(wbl_b)

* bit_in at 50 % to each bit line at 50 %, both data directions
.meas tran rise_wbl trig v(bit_in) val='vdd/2' rise=1 targ v(wbl) val='vdd/2' rise=1
.meas tran rise_wbl_b trig v(bit_in) val='vdd/2' rise=1 targ v(wbl_b) val='vdd/2' fall=1
.meas tran fall_wbl trig v(bit_in) val='vdd/2' fall=1 targ v(wbl) val='vdd/2' fall=1
.meas tran fall_wbl_b trig v(bit_in) val='vdd/2' fall=1 targ v(wbl_b) val='vdd/2' rise=1
.meas tran rise_wbl_ps param='rise_wbl*1e12'
.meas tran rise_wbl_b_ps param='rise_wbl_b*1e12'
.meas tran fall_wbl_ps param='fall_wbl*1e12'
.meas tran fall_wbl_b_ps param='fall_wbl_b*1e12'
.meas tran delay_min_ps param='min(min(rise_wbl, rise_wbl_b), min(fall_wbl, fall_wbl_b))*1e12'
.meas tran delay_max_ps param='max(max(rise_wbl, rise_wbl_b), max(fall_wbl, fall_wbl_b))*1e12'

.end
