sram16x16 write strobe buffer bench

.include ../ip/sizes.spi
.include ../ip/strobe_wr.spi

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* wr rises at 1 ns and falls at 3 ns
vwr wr_src 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xbuf_wr wr wr_src vbench 0 sg13g2_buf_2

xdut wr wr_i vdd 0 strobe_wr

* wr_i drives the write gate of 16 row decoders (ip/rowdec.spi), a 0.9 um
* NMOS and a 0.6 um PMOS in each, and about 50 um of Metal2 bus at 0.15 fF/um.
xg_wr_i_n 0 wr_i 0 0 sg13_lv_nmos w=14.4u l=0.13u
xg_wr_i_p vdd wr_i vdd vdd sg13_lv_pmos w=9.6u l=0.13u
cw_wr_i wr_i 0 7.5f

.tran 20p 5n
.save v(wr) v(wr_i)

* wr at 50 % to wr_i at 50 %; the fall closes the word lines
.meas tran fall_i trig v(wr) val='vdd/2' fall=1 targ v(wr_i) val='vdd/2' fall=1
.meas tran rise_i trig v(wr) val='vdd/2' rise=1 targ v(wr_i) val='vdd/2' rise=1
.meas tran fall_ps param='fall_i*1e12'
.meas tran rise_ps param='rise_i*1e12'

.end
