sram16x16 row decoder bench

.include ../ip/sizes.spi
.include ../ip/rowdec.spi

* One row of the array on each line: the gates of 16 cells (ip/bitcell.spi
* and ip/bit_half.spi) and 16 times the drawn column's extracted wire per
* row line, as benches/onehot.sp loads them.
* wwl: two 0.30/0.13 access NMOS per cell, 9.60 um; 16 x 2.40 fF
* rwl: one 0.30/0.13 read-gate NMOS per cell, 4.80 um; 16 x 1.99 fF
* rwl_b: one 0.45/0.30 read-gate PMOS per cell, 7.20 um; 16 x 1.05 fF
xg_wwl 0 wwl 0 0 sg13_lv_nmos w=9.60u l=0.13u
cw_wwl wwl 0 38.40f
xg_rwl 0 rwl 0 0 sg13_lv_nmos w=4.80u l=0.13u
cw_rwl rwl 0 31.84f
xg_rwl_b vdd rwl_b vdd vdd sg13_lv_pmos w=7.20u l=0.30u
cw_rwl_b rwl_b 0 16.80f

* supplies: the block on its own, the input buffers on the bench supply
vdd vdd 0 {vdd}
vdd_tb vdd_tb 0 {vdd}

* Read, with rd_i high and rd_n low: a1 to a3 rise first and a0, at the
* bottom of the nand4 stack, last. The row is let go again, wr_i rises, and
* a0 selects it once more for the write word line.
v_a0 in_a0 0 pwl(0 0 1.30n 0 1.35n {vdd} 3.00n {vdd} 3.05n 0 4.50n 0 4.55n {vdd})
v_a123 in_a123 0 pwl(0 0 1.00n 0 1.05n {vdd})
v_wr in_wr 0 pwl(0 0 3.50n 0 3.55n {vdd})
v_rd in_rd 0 {vdd}
v_rd_n in_rd_n 0 0
xb_a0 a0 in_a0 vdd_tb 0 sg13g2_buf_2
xb_a1 a1 in_a123 vdd_tb 0 sg13g2_buf_2
xb_a2 a2 in_a123 vdd_tb 0 sg13g2_buf_2
xb_a3 a3 in_a123 vdd_tb 0 sg13g2_buf_2
xb_wr wr_i in_wr vdd_tb 0 sg13g2_buf_2
xb_rd rd_i in_rd vdd_tb 0 sg13g2_buf_2
xb_rd_n rd_n in_rd_n vdd_tb 0 sg13g2_buf_2

xdut a0 a1 a2 a3 wr_i rd_i rd_n wwl rwl rwl_b vdd 0 rowdec

.tran 20p 6.5n
.save v(a0) v(wwl) v(rwl) v(rwl_b)

* last address input to the word lines at 50 %
.meas tran t_rwl trig v(a0) val='vdd/2' rise=1 targ v(rwl) val='vdd/2' rise=1
.meas tran t_rwl_b trig v(a0) val='vdd/2' rise=1 targ v(rwl_b) val='vdd/2' fall=1
.meas tran t_wwl trig v(a0) val='vdd/2' rise=2 targ v(wwl) val='vdd/2' rise=1
.meas tran delay_ns param='t_rwl*1e9'
.meas tran rwl_b_ns param='t_rwl_b*1e9'
.meas tran wwl_ns param='t_wwl*1e9'

* rwl_b must fall first, so the read gate's PMOS half opens ahead of its NMOS
.meas tran rd_pmos_lead_ps param='(t_rwl-t_rwl_b)*1e12'

.end
