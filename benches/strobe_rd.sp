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

* rd_i drives four gates in each of 16 row decoders (ip/rowdec.spi): the
* read gate's 0.9 um NMOS and 0.6 um PMOS and the rwl_b gate's NMOS and PMOS
* (dec_rwlb_wn, dec_rwlb_wp in ip/sizes.spi), and about 50 um of Metal2 bus
* at 0.15 fF/um.
xg_rd_i_n 0 rd_i 0 0 sg13_lv_nmos w={16*(0.9e-6 + dec_rwlb_wn)} l=0.13u
xg_rd_i_p vdd rd_i vdd vdd sg13_lv_pmos w={16*(0.6e-6 + dec_rwlb_wp)} l=0.13u
cw_rd_i rd_i 0 7.5f

* rd_n drives the keepers of 16 read buffers (ip/read_buf.spi): xkpe, a
* 0.15 x 0.50 um PMOS, and xkn, a 0.15 x 1.0 um NMOS. Its wire is 16 times
* the 1.27 fF that the drawn column's extraction gives rd_n, and about 60 um
* of bus and foot wire at 0.15 fF/um.
xg_rd_n_p vdd rd_n vdd vdd sg13_lv_pmos w=2.4u l=0.50u
xg_rd_n_n 0 rd_n 0 0 sg13_lv_nmos w=2.4u l=1.0u
cw_rd_n rd_n 0 29.32f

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
