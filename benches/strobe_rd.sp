sram16x16 read strobe buffer bench

.include ../ip/sizes.spi
.include ../ip/strobe_rd.spi

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* rd rises at 1 ns and falls at 3 ns
vrd rd_src 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xbuf_rd rd rd_src vbench 0 sg13g2_buf_2

xdut rd rd_i rd_n vdd 0 strobe_rd

* rd_i drives the read gate of each of 16 row decoders (ip/rowdec.spi),
* a 0.9 um NMOS and a 0.6 um PMOS, and the floorplan's 64.6 um of rd_i
* bus and row inputs (floorplan::wire_lengths, layout/floorplan.tcl) at
* 0.15 fF/um.
xg_rd_i_n 0 rd_i 0 0 sg13_lv_nmos w={16*0.9e-6} l=0.13u
xg_rd_i_p vdd rd_i vdd vdd sg13_lv_pmos w={16*0.6e-6} l=0.13u
cw_rd_i rd_i 0 9.69f

* rd_n drives the rwl_b nor2 of each of 16 row decoders, an NMOS of
* dec_nor_wn and a PMOS of dec_nor_wp (ip/sizes.spi), and the keepers of
* 16 read buffers
* (ip/read_buf.spi): xkpe, a 0.15 x 0.50 um PMOS, and xkn, a 0.15 x 1.0 um
* NMOS. Its column wire is 16 times the 1.27 fF that the drawn column's
* extraction gives rd_n, 20.32 fF, and the floorplan's 81.4 um of bus,
* foot and row inputs at 0.15 fF/um, 12.21 fF.
xg_rd_n_np 0 rd_n 0 0 sg13_lv_nmos w={16*dec_nor_wn} l=0.13u
xg_rd_n_pp vdd rd_n vdd vdd sg13_lv_pmos w={16*dec_nor_wp} l=0.13u
xg_rd_n_p vdd rd_n vdd vdd sg13_lv_pmos w=2.4u l=0.50u
xg_rd_n_n 0 rd_n 0 0 sg13_lv_nmos w=2.4u l=1.0u
cw_rd_n rd_n 0 32.53f

.tran 20p 5n
.save v(rd) v(rd_i) v(rd_n)

* rd at 50 % to rd_i and rd_n at 50 %
.meas tran rise_i trig v(rd) val='vdd/2' rise=1 targ v(rd_i) val='vdd/2' rise=1
.meas tran fall_i trig v(rd) val='vdd/2' fall=1 targ v(rd_i) val='vdd/2' fall=1
.meas tran fall_n trig v(rd) val='vdd/2' rise=1 targ v(rd_n) val='vdd/2' fall=1
.meas tran rise_n trig v(rd) val='vdd/2' fall=1 targ v(rd_n) val='vdd/2' rise=1
.meas tran rise_ps param='rise_i*1e12'
.meas tran fall_ps param='fall_i*1e12'
.meas tran delay_ps param='max(rise_i, fall_i)*1e12'
.meas tran rd_n_ps param='max(fall_n, rise_n)*1e12'

.end
