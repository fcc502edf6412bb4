periph timing: decoder slice, strobe buffers and one write driver

* The run folder must hold corner.spi with the .lib line, .temp and .param vdd,
* and the kit's .spiceinit. The column is the extraction that signoff writes.
.include corner.spi
.include sg13g2_stdcell.spice
.include ../../ip/sizes.spi
.include ../../ip/addr_buf.spi
.include ../../ip/strobe_rd.spi
.include ../../ip/strobe_wr.spi
.include ../../ip/rowdec.spi
.include ../../ip/decoder.spi
.include ../../ip/wires.spi
.include ../../ip/write_drv.spi
.include ../../build/extracted/column.spice
.options method=gear reltol=1e-4

* Stand in for the other 15 columns on one row: their gates and their share
* of the extracted row wires, with half of the channel nodes high and half low.
.subckt row_load wwl rwl rwl_b vdd vss
xaccess_lo vss wwl vss vss sg13_lv_nmos w=4.5u l=0.13u $ 15 of 30 access gates, 0.3 um each
xaccess_hi vdd wwl vdd vss sg13_lv_nmos w=4.5u l=0.13u $ 15 of 30 access gates, 0.3 um each
cwwl wwl vss 36.0f $ 15 x 2.40 fF
xpass_n_lo vss rwl vss vss sg13_lv_nmos w=2.1u l=0.13u $ 7 of 15 gate NMOS, 0.3 um each
xpass_n_hi vdd rwl vdd vss sg13_lv_nmos w=2.4u l=0.13u $ 8 of 15 gate NMOS, 0.3 um each
crwl rwl vss 29.85f $ 15 x 1.99 fF
xpass_p_lo vss rwl_b vss vdd sg13_lv_pmos w=3.15u l=0.30u $ 7 of 15 gate PMOS, 0.45 um each
xpass_p_hi vdd rwl_b vdd vdd sg13_lv_pmos w=3.6u l=0.30u $ 8 of 15 gate PMOS, 0.45 um each
crwl_b rwl_b vss 15.75f $ 15 x 1.05 fF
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

* strobe buffers, as in the top level
xsrd rd rd_i rd_n vdd vss strobe_rd
xswr wr wr_i vdd vss strobe_wr

* rd_n pins of the other 15 read buffers and their extracted wire
xrd_n_enable vdd rd_n vdd vdd sg13_lv_pmos w=2.25u l=0.50u $ 15 x 0.15 um, as in read_buf
xrd_n_keeper vss rd_n vss vss sg13_lv_nmos w=2.25u l=1.0u $ 15 x 0.15 um, as in read_buf
crd_n rd_n vss 19.05f $ 15 x 1.27 fF

* address buffers, row decoders and their wires
xdec addr0 addr1 addr2 addr3 wr_i rd_i rd_n
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ vdd vss decoder
xbus xdec.a_n0 xdec.a0 xdec.a_n1 xdec.a1 xdec.a_n2 xdec.a2 xdec.a_n3 xdec.a3 wr_i rd_i rd_n vss decoder_wires

* other columns on each row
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

* write driver on the drawn column, so its bit lines carry their extracted wires
xwd bit_in wbl wbl_b vdd vss write_drv
xcol wbl wbl_b
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ rd_n bit_out vdd vss column
cout bit_out vss 10f

* Rows 0 and 1 start at zero and row 8 at one, so each write flips its cell.
.ic v(xcol.xc0_q)=0 v(xcol.xc0_q_b)={vdd} v(xcol.xc1_q)=0 v(xcol.xc1_q_b)={vdd}
.ic v(xcol.xc2_q)=0 v(xcol.xc2_q_b)={vdd} v(xcol.xc3_q)={vdd} v(xcol.xc3_q_b)=0
.ic v(xcol.xc4_q)=0 v(xcol.xc4_q_b)={vdd} v(xcol.xc5_q)={vdd} v(xcol.xc5_q_b)=0
.ic v(xcol.xc6_q)=0 v(xcol.xc6_q_b)={vdd} v(xcol.xc7_q)={vdd} v(xcol.xc7_q_b)=0
.ic v(xcol.xc8_q)={vdd} v(xcol.xc8_q_b)=0 v(xcol.xc9_q)={vdd} v(xcol.xc9_q_b)=0
.ic v(xcol.xc10_q)=0 v(xcol.xc10_q_b)={vdd} v(xcol.xc11_q)={vdd} v(xcol.xc11_q_b)=0
.ic v(xcol.xc12_q)=0 v(xcol.xc12_q_b)={vdd} v(xcol.xc13_q)={vdd} v(xcol.xc13_q_b)=0
.ic v(xcol.xc14_q)=0 v(xcol.xc14_q_b)={vdd} v(xcol.xc15_q)={vdd} v(xcol.xc15_q_b)=0

.tran 20p 50n
.save v(addr0) v(addr3) v(wr) v(rd) v(bit_in) v(wr_i) v(rd_i)
+ v(xdec.a0) v(xdec.a_n3) v(xdec.xrd0.sel) v(xdec.xrd1.sel)
+ v(wwl0) v(wwl1) v(wwl8) v(rwl0) v(rwl1) v(rwl_b0) v(rwl_b1) v(wbl) v(wbl_b)
+ v(xcol.xc0_q) v(xcol.xc0_q_b) v(xcol.xc1_q) v(xcol.xc1_q_b) v(xcol.xc8_q) v(xcol.xc8_q_b)

* write a one to row 0 as addr moves from 1 to 0 on the rising wr
.meas tran old_row_glitch max v(wwl1) from=5n to=10n
.meas tran old_row_glitch_mv param='old_row_glitch*1e3'
.meas tran write_addr_wwl0 trig v(addr0) val='vdd/2' td=4n fall=1 targ v(wwl0) val='vdd/2' td=4n rise=1
.meas tran write_wr_wwl0 trig v(wr) val='vdd/2' td=4n rise=1 targ v(wwl0) val='vdd/2' td=4n rise=1
.meas tran wr_to_wr_i trig v(wr) val='vdd/2' td=4n rise=1 targ v(wr_i) val='vdd/2' td=4n rise=1
.meas tran t_wwl0_on when v(wwl0)='vdd/2' td=4n rise=1
.meas tran t_flip0 when v(xcol.xc0_q)=v(xcol.xc0_q_b) td=4n cross=1
.meas tran flip0_ps param='(t_flip0 - t_wwl0_on)*1e12'

* wr falls as bit_in falls from 1 to 0; row 0 must keep its one
.meas tran wwl0_off trig v(wr) val='vdd/2' td=9n fall=1 targ v(wwl0) val='0.1*vdd' td=9n fall=1
.meas tran data_fall_wbl trig v(bit_in) val='vdd/2' td=9n fall=1 targ v(wbl) val='vdd/2' td=9n fall=1
.meas tran data_fall_wbl_b trig v(bit_in) val='vdd/2' td=9n fall=1 targ v(wbl_b) val='vdd/2' td=9n rise=1
.meas tran row0_held_v find v(xcol.xc0_q) at=11.9n

* write a zero to row 8 on wr alone, 3 ns after addr
.meas tran write_wr_wwl8 trig v(wr) val='vdd/2' td=14n rise=1 targ v(wwl8) val='vdd/2' td=14n rise=1
.meas tran wr_i_to_wwl8 trig v(wr_i) val='vdd/2' td=14n rise=1 targ v(wwl8) val='vdd/2' td=14n rise=1
.meas tran t_wr8 when v(wr)='vdd/2' td=14n rise=1
.meas tran t_wwl8_on when v(wwl8)='vdd/2' td=14n rise=1
.meas tran t_flip8 when v(xcol.xc8_q)=v(xcol.xc8_q_b) td=14n cross=1
.meas tran flip8_ps param='(t_flip8 - t_wwl8_on)*1e12'
.meas tran write_wr_flip8_ps param='(t_flip8 - t_wr8)*1e12'

* wr falls as addr moves from 8 to 0 and bit_in rises; row 0 must not open
.meas tran new_row_glitch max v(wwl0) from=20n to=25n
.meas tran new_row_glitch_mv param='new_row_glitch*1e3'
.meas tran wwl8_off trig v(wr) val='vdd/2' td=19n fall=1 targ v(wwl8) val='0.1*vdd' td=19n fall=1
.meas tran data_rise_wbl trig v(bit_in) val='vdd/2' td=19n rise=1 targ v(wbl) val='vdd/2' td=19n rise=1
.meas tran data_rise_wbl_b trig v(bit_in) val='vdd/2' td=19n rise=1 targ v(wbl_b) val='vdd/2' td=19n fall=1
.meas tran row8_held_v find v(xcol.xc8_q) at=24.9n
.meas tran row0_kept_v find v(xcol.xc0_q) at=24.9n
.meas tran row1_kept_v find v(xcol.xc1_q) at=24.9n

* write a one to row 1 as addr moves from 0 to 1 on the rising wr
.meas tran other_row_glitch max v(wwl0) from=25n to=30n
.meas tran other_row_glitch_mv param='other_row_glitch*1e3'
.meas tran t_addr1 when v(addr0)='vdd/2' td=24n rise=1
.meas tran t_wr1 when v(wr)='vdd/2' td=24n rise=1
.meas tran t_a0 when v(xdec.a0)='vdd/2' td=24n rise=1
.meas tran t_sel1 when v(xdec.xrd1.sel)='vdd/2' td=24n rise=1
.meas tran t_wr_i1 when v(wr_i)='vdd/2' td=24n rise=1
.meas tran t_wwl1_on when v(wwl1)='vdd/2' td=24n rise=1
.meas tran t_flip1 when v(xcol.xc1_q)=v(xcol.xc1_q_b) td=24n cross=1
.meas tran addr_to_a0 param='t_a0 - t_addr1'
.meas tran a0_to_sel1 param='t_sel1 - t_a0'
.meas tran sel1_to_wwl1 param='t_wwl1_on - t_sel1'
.meas tran wr_i_to_wwl1 param='t_wwl1_on - t_wr_i1'
.meas tran write_addr_wwl1 param='t_wwl1_on - t_addr1'
.meas tran write_wr_wwl1 param='t_wwl1_on - t_wr1'
.meas tran addr_buf_ps param='addr_to_a0*1e12'
.meas tran decode_ps param='a0_to_sel1*1e12'
.meas tran sel_to_wwl_ps param='sel1_to_wwl1*1e12'
.meas tran wr_strobe_ps param='(t_wr_i1 - t_wr1)*1e12'
.meas tran wr_i_to_wwl_ps param='wr_i_to_wwl1*1e12'
.meas tran flip1_ps param='(t_flip1 - t_wwl1_on)*1e12'
.meas tran write_ps param='(t_flip1 - max(t_addr1, t_wr1))*1e12'

* read of row 0 on the rising rd
.meas tran rd_to_rd_i trig v(rd) val='vdd/2' td=34n rise=1 targ v(rd_i) val='vdd/2' td=34n rise=1
.meas tran rd_i_to_rwl0 trig v(rd_i) val='vdd/2' td=34n rise=1 targ v(rwl0) val='vdd/2' td=34n rise=1
.meas tran rd_i_to_rwl_b0 trig v(rd_i) val='vdd/2' td=34n rise=1 targ v(rwl_b0) val='vdd/2' td=34n fall=1

* read as addr moves from 0 to 1 under a high rd
.meas tran read_addr_to_a0 trig v(addr0) val='vdd/2' td=39n rise=1 targ v(xdec.a0) val='vdd/2' td=39n rise=1
.meas tran read_a0_to_rwl1 trig v(xdec.a0) val='vdd/2' td=39n rise=1 targ v(rwl1) val='vdd/2' td=39n rise=1
.meas tran read_a0_to_rwl_b1 trig v(xdec.a0) val='vdd/2' td=39n rise=1 targ v(rwl_b1) val='vdd/2' td=39n fall=1
.meas tran read_row_gap trig v(rwl0) val='vdd/2' td=39n fall=1 targ v(rwl1) val='vdd/2' td=39n rise=1

* data delay against the word line's turn-off
.meas tran data_hold_ps param='(min(min(data_fall_wbl,data_fall_wbl_b),min(data_rise_wbl,data_rise_wbl_b))-max(wwl0_off,wwl8_off))*1e12'
.meas tran data_hold_ratio param='min(min(data_fall_wbl,data_fall_wbl_b),min(data_rise_wbl,data_rise_wbl_b))/max(wwl0_off,wwl8_off)'

* read off
.meas tran rd_off_rwl1 trig v(rd) val='vdd/2' td=44n fall=1 targ v(rwl1) val='0.1*vdd' td=44n fall=1

.end
