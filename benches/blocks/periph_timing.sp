periph timing: decoder slice, strobe buffers and one write driver
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include sg13g2_stdcell.spice
.include ../../ip/sizes.spi
.include ../../ip/addr_buf.spi
.include ../../ip/strobe_buf.spi
.include ../../ip/rowdec.spi
.include ../../ip/write_drv.spi
.options method=gear reltol=1e-4

* Stand in for the 16 cells of a row with their gate loads and the row-line wire
* segments. Half of each gate load has its channel nodes high and half low, as in
* a stored checkerboard.
.subckt row_load wwl rwl rwl_b vdd vss
xaccess_lo vss wwl vss vss sg13_lv_nmos w=4.8u l=0.13u $ 16 of 32 access gates, 0.3u each
xaccess_hi vdd wwl vdd vss sg13_lv_nmos w=4.8u l=0.13u $ 16 of 32 access gates, 0.3u each
cwwl wwl vss 9.6f $ 16 column segments of 0.60 fF
xpass_n_lo vss rwl vss vss sg13_lv_nmos w=2.4u l=0.13u $ 8 of 16 gate NMOS, 0.3u each
xpass_n_hi vdd rwl vdd vss sg13_lv_nmos w=2.4u l=0.13u $ 8 of 16 gate NMOS, 0.3u each
crwl rwl vss 9.6f $ 16 column segments of 0.60 fF
xpass_p_lo vss rwl_b vss vdd sg13_lv_pmos w=3.6u l=0.13u $ 8 of 16 gate PMOS, 0.45u each
xpass_p_hi vdd rwl_b vdd vdd sg13_lv_pmos w=3.6u l=0.13u $ 8 of 16 gate PMOS, 0.45u each
crwl_b rwl_b vss 9.6f $ 16 column segments of 0.60 fF
.ends row_load

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* input waveforms, 50 ps edges
.param tr=50p
vaddr0 addr0_src 0 pwl(0 {vdd} 5n {vdd} {5n+tr} 0 25n 0 {25n+tr} {vdd} 32n {vdd} {32n+tr} 0 40n 0 {40n+tr} {vdd})
vaddr1 addr1_src 0 0
vaddr2 addr2_src 0 0
vaddr3 addr3_src 0 pwl(0 0 12n 0 {12n+tr} {vdd} 20n {vdd} {20n+tr} 0)
vwr wr_src 0 pwl(0 0 5n 0 {5n+tr} {vdd} 10n {vdd} {10n+tr} 0 15n 0 {15n+tr} {vdd} 20n {vdd} {20n+tr} 0 25n 0 {25n+tr} {vdd} 30n {vdd} {30n+tr} 0)
vrd rd_src 0 pwl(0 0 35n 0 {35n+tr} {vdd} 45n {vdd} {45n+tr} 0)
vbit bit_src 0 pwl(0 0 2n 0 {2n+tr} {vdd} 10n {vdd} {10n+tr} 0 20n 0 {20n+tr} {vdd})

* input buffers
xbuf_addr0 addr0 addr0_src vdd vss sg13g2_buf_2
xbuf_addr1 addr1 addr1_src vdd vss sg13g2_buf_2
xbuf_addr2 addr2 addr2_src vdd vss sg13g2_buf_2
xbuf_addr3 addr3 addr3_src vdd vss sg13g2_buf_2
xbuf_wr wr wr_src vdd vss sg13g2_buf_2
xbuf_rd rd rd_src vdd vss sg13g2_buf_2
xbuf_bit bit_in bit_src vdd vss sg13g2_buf_2

* address buffers
xab0 addr0 a0 a_n0 vdd vss addr_buf
xab1 addr1 a1 a_n1 vdd vss addr_buf
xab2 addr2 a2 a_n2 vdd vss addr_buf
xab3 addr3 a3 a_n3 vdd vss addr_buf

* strobe buffers
xsrd rd rd_i rd_n vdd vss strobe_buf wn1={rd_n_wn} wp1={rd_n_wp} wn2={rd_i_wn} wp2={rd_i_wp}
xswr wr wr_i wr_n vdd vss strobe_buf wn1={wr_n_wn} wp1={wr_n_wp} wn2={wr_i_wn} wp2={wr_i_wp}

* wires along the decoder
cw_a0 a0 vss 5.76f
cw_a_n0 a_n0 vss 5.76f
cw_a1 a1 vss 5.76f
cw_a_n1 a_n1 vss 5.76f
cw_a2 a2 vss 5.76f
cw_a_n2 a_n2 vss 5.76f
cw_a3 a3 vss 5.76f
cw_a_n3 a_n3 vss 5.76f
cw_wr_i wr_i vss 5.76f
cw_rd_i rd_i vss 5.76f

* rd_n load in the columns: 16 enable PMOS, 16 weak keeper NMOS and the wire across
xrd_n_enable vdd rd_n vdd vdd sg13_lv_pmos w=2.4u l=0.50u $ 16 x 0.15u, long as in read_buf
xrd_n_keeper vss rd_n vss vss sg13_lv_nmos w=2.4u l=1.0u $ 16 x 0.15u, long as in read_buf
crd_n rd_n vss 11.1f $ 16 column segments of 0.60 fF plus 1.5 fF of feed

* row decoders
xrd0 a_n0 a_n1 a_n2 a_n3 wr_i rd_i wwl0 rwl0 rwl_b0 vdd vss rowdec
xrd1 a0 a_n1 a_n2 a_n3 wr_i rd_i wwl1 rwl1 rwl_b1 vdd vss rowdec
xrd2 a_n0 a1 a_n2 a_n3 wr_i rd_i wwl2 rwl2 rwl_b2 vdd vss rowdec
xrd3 a0 a1 a_n2 a_n3 wr_i rd_i wwl3 rwl3 rwl_b3 vdd vss rowdec
xrd4 a_n0 a_n1 a2 a_n3 wr_i rd_i wwl4 rwl4 rwl_b4 vdd vss rowdec
xrd5 a0 a_n1 a2 a_n3 wr_i rd_i wwl5 rwl5 rwl_b5 vdd vss rowdec
xrd6 a_n0 a1 a2 a_n3 wr_i rd_i wwl6 rwl6 rwl_b6 vdd vss rowdec
xrd7 a0 a1 a2 a_n3 wr_i rd_i wwl7 rwl7 rwl_b7 vdd vss rowdec
xrd8 a_n0 a_n1 a_n2 a3 wr_i rd_i wwl8 rwl8 rwl_b8 vdd vss rowdec
xrd9 a0 a_n1 a_n2 a3 wr_i rd_i wwl9 rwl9 rwl_b9 vdd vss rowdec
xrd10 a_n0 a1 a_n2 a3 wr_i rd_i wwl10 rwl10 rwl_b10 vdd vss rowdec
xrd11 a0 a1 a_n2 a3 wr_i rd_i wwl11 rwl11 rwl_b11 vdd vss rowdec
xrd12 a_n0 a_n1 a2 a3 wr_i rd_i wwl12 rwl12 rwl_b12 vdd vss rowdec
xrd13 a0 a_n1 a2 a3 wr_i rd_i wwl13 rwl13 rwl_b13 vdd vss rowdec
xrd14 a_n0 a1 a2 a3 wr_i rd_i wwl14 rwl14 rwl_b14 vdd vss rowdec
xrd15 a0 a1 a2 a3 wr_i rd_i wwl15 rwl15 rwl_b15 vdd vss rowdec

* row loads
xload0 wwl0 rwl0 rwl_b0 vdd vss row_load
xload1 wwl1 rwl1 rwl_b1 vdd vss row_load
xload2 wwl2 rwl2 rwl_b2 vdd vss row_load
xload3 wwl3 rwl3 rwl_b3 vdd vss row_load
xload4 wwl4 rwl4 rwl_b4 vdd vss row_load
xload5 wwl5 rwl5 rwl_b5 vdd vss row_load
xload6 wwl6 rwl6 rwl_b6 vdd vss row_load
xload7 wwl7 rwl7 rwl_b7 vdd vss row_load
xload8 wwl8 rwl8 rwl_b8 vdd vss row_load
xload9 wwl9 rwl9 rwl_b9 vdd vss row_load
xload10 wwl10 rwl10 rwl_b10 vdd vss row_load
xload11 wwl11 rwl11 rwl_b11 vdd vss row_load
xload12 wwl12 rwl12 rwl_b12 vdd vss row_load
xload13 wwl13 rwl13 rwl_b13 vdd vss row_load
xload14 wwl14 rwl14 rwl_b14 vdd vss row_load
xload15 wwl15 rwl15 rwl_b15 vdd vss row_load

* write driver with 16 access drains and the column wire on each bit line
xwd bit_in wbl wbl_b vdd vss write_drv
xwbl_drains wbl vss vss vss sg13_lv_nmos w=4.8u l=0.13u $ 16 x 0.3u
cwbl wbl vss 5.76f $ column wire, 16 x 2.4 um at 0.15 fF/um
xwbl_b_drains wbl_b vss vss vss sg13_lv_nmos w=4.8u l=0.13u $ 16 x 0.3u
cwbl_b wbl_b vss 5.76f $ column wire, 16 x 2.4 um at 0.15 fF/um

.tran 20p 50n
.save v(addr0) v(addr3) v(wr) v(rd) v(bit_in) v(a0) v(a_n3) v(wr_i) v(rd_i)
+ v(xrd0.sel) v(xrd1.sel) v(wwl0) v(wwl1) v(wwl8) v(rwl0) v(rwl1) v(rwl_b0) v(rwl_b1) v(wbl) v(wbl_b)

* write with addr 0001 to 0000 on the rising wr, old row deselected through a0
.meas tran old_row_glitch max v(wwl1) from=5n to=10n
.meas tran old_row_glitch_mv param='old_row_glitch*1e3'
.meas tran write_addr_wwl0 trig v(addr0) val='vdd/2' td=4n fall=1 targ v(wwl0) val='vdd/2' td=4n rise=1
.meas tran write_wr_wwl0 trig v(wr) val='vdd/2' td=4n rise=1 targ v(wwl0) val='vdd/2' td=4n rise=1
.meas tran wr_to_wr_i trig v(wr) val='vdd/2' td=4n rise=1 targ v(wr_i) val='vdd/2' td=4n rise=1

* wr falls with bit_in 1 to 0
.meas tran wwl0_off trig v(wr) val='vdd/2' td=9n fall=1 targ v(wwl0) val='0.1*vdd' td=9n fall=1
.meas tran data_fall_wbl trig v(bit_in) val='vdd/2' td=9n fall=1 targ v(wbl) val='vdd/2' td=9n fall=1
.meas tran data_fall_wbl_b trig v(bit_in) val='vdd/2' td=9n fall=1 targ v(wbl_b) val='vdd/2' td=9n rise=1

* wr falls with addr 1000 to 0000 and bit_in 0 to 1, new row selected through a_n3
.meas tran new_row_glitch max v(wwl0) from=20n to=25n
.meas tran new_row_glitch_mv param='new_row_glitch*1e3'
.meas tran wwl8_off trig v(wr) val='vdd/2' td=19n fall=1 targ v(wwl8) val='0.1*vdd' td=19n fall=1
.meas tran data_rise_wbl trig v(bit_in) val='vdd/2' td=19n rise=1 targ v(wbl) val='vdd/2' td=19n rise=1
.meas tran data_rise_wbl_b trig v(bit_in) val='vdd/2' td=19n rise=1 targ v(wbl_b) val='vdd/2' td=19n fall=1

* write with addr 0000 to 0001 on the rising wr, new row selected through a0
.meas tran other_row_glitch max v(wwl0) from=25n to=30n
.meas tran other_row_glitch_mv param='other_row_glitch*1e3'
.meas tran addr_to_a0 trig v(addr0) val='vdd/2' td=24n rise=1 targ v(a0) val='vdd/2' td=24n rise=1
.meas tran a0_to_sel1 trig v(a0) val='vdd/2' td=24n rise=1 targ v(xrd1.sel) val='vdd/2' td=24n rise=1
.meas tran sel1_to_wwl1 trig v(xrd1.sel) val='vdd/2' td=24n rise=1 targ v(wwl1) val='vdd/2' td=24n rise=1
.meas tran write_addr_wwl1 trig v(addr0) val='vdd/2' td=24n rise=1 targ v(wwl1) val='vdd/2' td=24n rise=1
.meas tran write_wr_wwl1 trig v(wr) val='vdd/2' td=24n rise=1 targ v(wwl1) val='vdd/2' td=24n rise=1

* read of row 0 on the rising rd
.meas tran rd_to_rd_i trig v(rd) val='vdd/2' td=34n rise=1 targ v(rd_i) val='vdd/2' td=34n rise=1
.meas tran rd_i_to_rwl0 trig v(rd_i) val='vdd/2' td=34n rise=1 targ v(rwl0) val='vdd/2' td=34n rise=1
.meas tran rd_i_to_rwl_b0 trig v(rd_i) val='vdd/2' td=34n rise=1 targ v(rwl_b0) val='vdd/2' td=34n fall=1

* read with addr 0000 to 0001 under a high rd
.meas tran read_addr_to_a0 trig v(addr0) val='vdd/2' td=39n rise=1 targ v(a0) val='vdd/2' td=39n rise=1
.meas tran read_a0_to_rwl1 trig v(a0) val='vdd/2' td=39n rise=1 targ v(rwl1) val='vdd/2' td=39n rise=1
.meas tran read_a0_to_rwl_b1 trig v(a0) val='vdd/2' td=39n rise=1 targ v(rwl_b1) val='vdd/2' td=39n fall=1
.meas tran read_row_gap trig v(rwl0) val='vdd/2' td=39n fall=1 targ v(rwl1) val='vdd/2' td=39n rise=1

* compare the data delay with the word-line turn-off
.meas tran data_hold_ps param='(min(min(data_fall_wbl,data_fall_wbl_b),min(data_rise_wbl,data_rise_wbl_b))-max(wwl0_off,wwl8_off))*1e12'
.meas tran data_hold_ratio param='min(min(data_fall_wbl,data_fall_wbl_b),min(data_rise_wbl,data_rise_wbl_b))/max(wwl0_off,wwl8_off)'

* read off
.meas tran rd_off_rwl1 trig v(rd) val='vdd/2' td=44n fall=1 targ v(rwl1) val='0.1*vdd' td=44n fall=1

.end
