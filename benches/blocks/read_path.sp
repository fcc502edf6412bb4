read path: address buffers, row decoders and one drawn column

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

* Word 5 and word 10 in turn, so every address bit moves. Row 5 of the column
* holds a one and every other row a zero.
.param tr=50p
vaddr0 addr0_src 0 pwl(0 0 2n 0 {2n+tr} {vdd} 10n {vdd} {10n+tr} 0 16n 0 {16n+tr} {vdd})
vaddr1 addr1_src 0 pwl(0 {vdd} 2n {vdd} {2n+tr} 0 10n 0 {10n+tr} {vdd} 16n {vdd} {16n+tr} 0)
vaddr2 addr2_src 0 pwl(0 0 2n 0 {2n+tr} {vdd} 10n {vdd} {10n+tr} 0 16n 0 {16n+tr} {vdd})
vaddr3 addr3_src 0 pwl(0 {vdd} 2n {vdd} {2n+tr} 0 10n 0 {10n+tr} {vdd} 16n {vdd} {16n+tr} 0)
vrd rd_src 0 pwl(0 0 4n 0 {4n+tr} {vdd} 22n {vdd} {22n+tr} 0)
vlow low_src 0 0

* input buffers
xbuf_addr0 addr0 addr0_src vdd vss sg13g2_buf_2
xbuf_addr1 addr1 addr1_src vdd vss sg13g2_buf_2
xbuf_addr2 addr2 addr2_src vdd vss sg13g2_buf_2
xbuf_addr3 addr3 addr3_src vdd vss sg13g2_buf_2
xbuf_rd rd rd_src vdd vss sg13g2_buf_2
xbuf_wr wr low_src vdd vss sg13g2_buf_2
xbuf_bit bit_in low_src vdd vss sg13g2_buf_2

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

* write driver and the drawn column
xwd bit_in wbl wbl_b vdd vss write_drv
xcol wbl wbl_b
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ rd_n bit_out vdd vss column
cout bit_out vss 10f

* stored data on the extracted cell nodes
.ic v(xcol.xc0_q)=0 v(xcol.xc0_q_b)={vdd} v(xcol.xc1_q)=0 v(xcol.xc1_q_b)={vdd}
.ic v(xcol.xc2_q)=0 v(xcol.xc2_q_b)={vdd} v(xcol.xc3_q)=0 v(xcol.xc3_q_b)={vdd}
.ic v(xcol.xc4_q)=0 v(xcol.xc4_q_b)={vdd} v(xcol.xc5_q)={vdd} v(xcol.xc5_q_b)=0
.ic v(xcol.xc6_q)=0 v(xcol.xc6_q_b)={vdd} v(xcol.xc7_q)=0 v(xcol.xc7_q_b)={vdd}
.ic v(xcol.xc8_q)=0 v(xcol.xc8_q_b)={vdd} v(xcol.xc9_q)=0 v(xcol.xc9_q_b)={vdd}
.ic v(xcol.xc10_q)=0 v(xcol.xc10_q_b)={vdd} v(xcol.xc11_q)=0 v(xcol.xc11_q_b)={vdd}
.ic v(xcol.xc12_q)=0 v(xcol.xc12_q_b)={vdd} v(xcol.xc13_q)=0 v(xcol.xc13_q_b)={vdd}
.ic v(xcol.xc14_q)=0 v(xcol.xc14_q_b)={vdd} v(xcol.xc15_q)=0 v(xcol.xc15_q_b)={vdd}

.tran 10p 26n
.save v(addr0) v(addr1) v(addr2) v(addr3) v(rd) v(rd_i)
+ v(xdec.a0) v(xdec.a_n1) v(xdec.a2) v(xdec.a_n3)
+ v(rwl5) v(rwl_b5) v(rwl10) v(rwl_b10) v(xcol.rbl) v(xcol.xrb_tb) v(bit_out)

* read of a one on the rising rd
.meas tran t_rd when v(rd)='vdd/2' td=3.5n rise=1
.meas tran t_rd_i when v(rd_i)='vdd/2' td=3.5n rise=1
.meas tran t_rd_rwl when v(rwl5)='vdd/2' td=3.5n rise=1
.meas tran t_rd_rwl_b when v(rwl_b5)='vdd/2' td=3.5n fall=1
.meas tran t_rd_rbl when v(xcol.rbl)='vdd/2' td=3.5n rise=1
.meas tran t_rd_out when v(bit_out)='vdd/2' td=3.5n rise=1
.meas tran rd_to_rbl_ps param='(t_rd_rbl - t_rd)*1e12'
.meas tran rd_to_bit_out_ps param='(t_rd_out - t_rd)*1e12'
.meas tran rd_strobe_ps param='(t_rd_i - t_rd)*1e12'
.meas tran rd_i_to_rwl_ps param='(t_rd_rwl - t_rd_i)*1e12'
.meas tran rd_pmos_lead_ps param='(t_rd_rwl - t_rd_rwl_b)*1e12'
.meas tran rd_rwl_to_rbl_ps param='(t_rd_rbl - t_rd_rwl)*1e12'
.meas tran rd_rbl_to_bit_out_ps param='(t_rd_out - t_rd_rbl)*1e12'

* read of a zero on the change to word 10, with rd high
.meas tran t_zero_addr0 when v(addr0)='vdd/2' td=9.5n cross=1
.meas tran t_zero_addr1 when v(addr1)='vdd/2' td=9.5n cross=1
.meas tran t_zero_addr2 when v(addr2)='vdd/2' td=9.5n cross=1
.meas tran t_zero_addr3 when v(addr3)='vdd/2' td=9.5n cross=1
.meas tran t_zero_addr param='max(max(t_zero_addr0, t_zero_addr1), max(t_zero_addr2, t_zero_addr3))'
.meas tran t_zero_rbl when v(xcol.rbl)='vdd/2' td=9.5n fall=1
.meas tran t_zero_out when v(bit_out)='vdd/2' td=9.5n fall=1
.meas tran zero_addr_to_rbl_ps param='(t_zero_rbl - t_zero_addr)*1e12'
.meas tran zero_addr_to_bit_out_ps param='(t_zero_out - t_zero_addr)*1e12'

* last address bit to cross on the change to word 5
.meas tran t_addr0 when v(addr0)='vdd/2' td=15.5n cross=1
.meas tran t_addr1 when v(addr1)='vdd/2' td=15.5n cross=1
.meas tran t_addr2 when v(addr2)='vdd/2' td=15.5n cross=1
.meas tran t_addr3 when v(addr3)='vdd/2' td=15.5n cross=1
.meas tran t_addr param='max(max(t_addr0, t_addr1), max(t_addr2, t_addr3))'

* last of row 5's address lines to rise
.meas tran t_line0 when v(xdec.a0)='vdd/2' td=15.5n rise=1
.meas tran t_line1 when v(xdec.a_n1)='vdd/2' td=15.5n rise=1
.meas tran t_line2 when v(xdec.a2)='vdd/2' td=15.5n rise=1
.meas tran t_line3 when v(xdec.a_n3)='vdd/2' td=15.5n rise=1
.meas tran t_line param='max(max(t_line0, t_line1), max(t_line2, t_line3))'

* read of a one on the change to word 5, with rd high
.meas tran t_rwl when v(rwl5)='vdd/2' td=15.5n rise=1
.meas tran t_rwl_b when v(rwl_b5)='vdd/2' td=15.5n fall=1
.meas tran t_rbl when v(xcol.rbl)='vdd/2' td=15.5n rise=1
.meas tran t_out when v(bit_out)='vdd/2' td=15.5n rise=1
.meas tran addr_buf_ps param='(t_line - t_addr)*1e12'
.meas tran line_to_rwl_ps param='(t_rwl - t_line)*1e12'
.meas tran line_to_rwl_b_ps param='(t_rwl_b - t_line)*1e12'
.meas tran addr_to_rwl_ps param='(t_rwl - t_addr)*1e12'
.meas tran addr_to_rwl_b_ps param='(t_rwl_b - t_addr)*1e12'
.meas tran pmos_lead_ps param='(t_rwl - t_rwl_b)*1e12'
.meas tran rwl_to_rbl_ps param='(t_rbl - t_rwl)*1e12'
.meas tran rbl_to_bit_out_ps param='(t_out - t_rbl)*1e12'
.meas tran addr_to_rbl_ps param='(t_rbl - t_addr)*1e12'
.meas tran addr_to_bit_out_ps param='(t_out - t_addr)*1e12'

* split of the read buffer, and the rbl edge that it sees
.meas tran t_tb when v(xcol.xrb_tb)='vdd/2' td=15.5n fall=1
.meas tran rbl_to_tb_ps param='(t_tb - t_rbl)*1e12'
.meas tran tb_to_bit_out_ps param='(t_out - t_tb)*1e12'
.meas tran t_rbl_rise trig v(xcol.rbl) val='0.1*vdd' td=15.5n rise=1 targ v(xcol.rbl) val='0.9*vdd' td=15.5n rise=1
.meas tran rbl_rise_ps param='t_rbl_rise*1e12'

* A gate counts as open while its rwl is above vdd/2 or its rwl_b below it.
* A negative overlap is a gap between the old row and the new.
.meas tran t_old_rwl when v(rwl10)='vdd/2' td=15.5n fall=1
.meas tran t_old_rwl_b when v(rwl_b10)='vdd/2' td=15.5n rise=1
.meas tran overlap_ps param='(max(t_old_rwl, t_old_rwl_b) - min(t_rwl, t_rwl_b))*1e12'

* read off
.meas tran t_off trig v(rd) val='vdd/2' td=21.5n fall=1 targ v(bit_out) val='0.1*vdd' td=21.5n fall=1
.meas tran read_off_ps param='t_off*1e12'

.end
