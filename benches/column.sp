sram16x16 column read bench
* Two drawn columns share rows 0 and 1 with 14 load columns. Column one holds
* a one in row 0 and zeros elsewhere, column zero a zero in row 1 and ones
* elsewhere. rd rises with row 0 selected, so both read a one; then the
* address moves to row 1 with rd high and column zero reads its zero against
* the half keeper and 15 cells that leak the other way.

.include ../ip/sizes.spi
.include ../ip/bit_half.spi
.include ../ip/bitcell.spi
.include ../ip/read_buf.spi
.include ../ip/column.spi
.include ../ip/rowdec.spi
.include ../ip/addr_buf.spi
.include ../ip/strobe_rd.spi
.include ../ip/strobe_wr.spi
.include ../ip/write_drv.spi

* Rows 0 and 1 of a column that is not drawn here, with its read buffer. The
* capacitors are this column's extracted wires (rwl 1.9 fF, rwl_b 1.0 fF,
* wwl 2.1 fF, rd_n 1.25 fF); on rbl, its 12.5 fF of wire and about 3.5 fF of
* drains of the 14 cells left out.
.subckt load_column wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd vss
xc0 vss vdd wwl0 rwl0 rwl_b0 rbl vdd vss bitcell
xc1 vss vdd wwl1 rwl1 rwl_b1 rbl vdd vss bitcell
xrb rbl rd_n bit_out vdd vss read_buf
cout bit_out vss 10f
crbl rbl vss 16f
cwwl0 wwl0 vss 2.1f
cwwl1 wwl1 vss 2.1f
crwl0 rwl0 vss 1.9f
crwl1 rwl1 vss 1.9f
crwlb0 rwl_b0 vss 1.0f
crwlb1 rwl_b1 vss 1.0f
crdn rd_n vss 1.25f
.ends load_column

vsup vdd 0 {vdd}

* inputs through the kit's buffers
vaddr in_addr 0 pwl(0 0 6n 0 6.05n {vdd})
xbaddr addr in_addr vdd 0 sg13g2_buf_2
vrd in_rd 0 pwl(0 0 1n 0 1.05n {vdd})
xbrd rd in_rd vdd 0 sg13g2_buf_2
vlow in_low 0 0
vhigh in_high 0 {vdd}
xblow low in_low vdd 0 sg13g2_buf_2
xbhigh high in_high vdd 0 sg13g2_buf_2
xbwr wr_i in_low vdd 0 sg13g2_buf_2
xbbit bit_in in_low vdd 0 sg13g2_buf_2

* address bit 0 picks row 0 or row 1; the other bits are held low
xab0 addr a0 a_n0 vdd 0 addr_buf
xsrd rd rd_i rd_n vdd 0 strobe_rd
xrd0 a_n0 high high high wr_i rd_i rd_n wwl0 rwl0 rwl_b0 vdd 0 rowdec
xrd1 a0 high high high wr_i rd_i rd_n wwl1 rwl1 rwl_b1 vdd 0 rowdec

* the drawn columns; the kit's buffers hold the word lines of rows 2 to 15
xwone bit_in wbl_one wblb_one vdd 0 write_drv
xwzero bit_in wbl_zero wblb_zero vdd 0 write_drv
xone wbl_one wblb_one wwl0 wwl1 low low low low low low low low low low low low low low
+ rwl0 rwl1 low low low low low low low low low low low low low low
+ rwl_b0 rwl_b1 high high high high high high high high high high high high high high
+ rd_n bit_out_one vdd 0 column
xzero wbl_zero wblb_zero wwl0 wwl1 low low low low low low low low low low low low low low
+ rwl0 rwl1 low low low low low low low low low low low low low low
+ rwl_b0 rwl_b1 high high high high high high high high high high high high high high
+ rd_n bit_out_zero vdd 0 column
cout_one bit_out_one 0 10f
cout_zero bit_out_zero 0 10f

* the rest of the row
xl1 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column
xl2 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column
xl3 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column
xl4 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column
xl5 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column
xl6 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column
xl7 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column
xl8 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column
xl9 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column
xl10 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column
xl11 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column
xl12 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column
xl13 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column
xl14 wwl0 wwl1 rwl0 rwl1 rwl_b0 rwl_b1 rd_n vdd 0 load_column

* stored data; a one is set to 0.9 V, below the lowest supply, and the latch
* restores the rail
.ic v(xone.xc0.q)=0.9 v(xone.xc0.q_b)=0 v(xone.xc1.q)=0 v(xone.xc1.q_b)=0.9
.ic v(xone.xc2.q)=0 v(xone.xc2.q_b)=0.9 v(xone.xc3.q)=0 v(xone.xc3.q_b)=0.9
.ic v(xone.xc4.q)=0 v(xone.xc4.q_b)=0.9 v(xone.xc5.q)=0 v(xone.xc5.q_b)=0.9
.ic v(xone.xc6.q)=0 v(xone.xc6.q_b)=0.9 v(xone.xc7.q)=0 v(xone.xc7.q_b)=0.9
.ic v(xone.xc8.q)=0 v(xone.xc8.q_b)=0.9 v(xone.xc9.q)=0 v(xone.xc9.q_b)=0.9
.ic v(xone.xc10.q)=0 v(xone.xc10.q_b)=0.9 v(xone.xc11.q)=0 v(xone.xc11.q_b)=0.9
.ic v(xone.xc12.q)=0 v(xone.xc12.q_b)=0.9 v(xone.xc13.q)=0 v(xone.xc13.q_b)=0.9
.ic v(xone.xc14.q)=0 v(xone.xc14.q_b)=0.9 v(xone.xc15.q)=0 v(xone.xc15.q_b)=0.9
.ic v(xzero.xc0.q)=0.9 v(xzero.xc0.q_b)=0 v(xzero.xc1.q)=0 v(xzero.xc1.q_b)=0.9
.ic v(xzero.xc2.q)=0.9 v(xzero.xc2.q_b)=0 v(xzero.xc3.q)=0.9 v(xzero.xc3.q_b)=0
.ic v(xzero.xc4.q)=0.9 v(xzero.xc4.q_b)=0 v(xzero.xc5.q)=0.9 v(xzero.xc5.q_b)=0
.ic v(xzero.xc6.q)=0.9 v(xzero.xc6.q_b)=0 v(xzero.xc7.q)=0.9 v(xzero.xc7.q_b)=0
.ic v(xzero.xc8.q)=0.9 v(xzero.xc8.q_b)=0 v(xzero.xc9.q)=0.9 v(xzero.xc9.q_b)=0
.ic v(xzero.xc10.q)=0.9 v(xzero.xc10.q_b)=0 v(xzero.xc11.q)=0.9 v(xzero.xc11.q_b)=0
.ic v(xzero.xc12.q)=0.9 v(xzero.xc12.q_b)=0 v(xzero.xc13.q)=0.9 v(xzero.xc13.q_b)=0
.ic v(xzero.xc14.q)=0.9 v(xzero.xc14.q_b)=0 v(xzero.xc15.q)=0.9 v(xzero.xc15.q_b)=0
.ic v(xl1.xc0.q)=0.9 v(xl1.xc0.q_b)=0 v(xl1.xc1.q)=0 v(xl1.xc1.q_b)=0.9
.ic v(xl2.xc0.q)=0.9 v(xl2.xc0.q_b)=0 v(xl2.xc1.q)=0 v(xl2.xc1.q_b)=0.9
.ic v(xl3.xc0.q)=0.9 v(xl3.xc0.q_b)=0 v(xl3.xc1.q)=0 v(xl3.xc1.q_b)=0.9
.ic v(xl4.xc0.q)=0.9 v(xl4.xc0.q_b)=0 v(xl4.xc1.q)=0 v(xl4.xc1.q_b)=0.9
.ic v(xl5.xc0.q)=0.9 v(xl5.xc0.q_b)=0 v(xl5.xc1.q)=0 v(xl5.xc1.q_b)=0.9
.ic v(xl6.xc0.q)=0.9 v(xl6.xc0.q_b)=0 v(xl6.xc1.q)=0 v(xl6.xc1.q_b)=0.9
.ic v(xl7.xc0.q)=0.9 v(xl7.xc0.q_b)=0 v(xl7.xc1.q)=0 v(xl7.xc1.q_b)=0.9
.ic v(xl8.xc0.q)=0.9 v(xl8.xc0.q_b)=0 v(xl8.xc1.q)=0 v(xl8.xc1.q_b)=0.9
.ic v(xl9.xc0.q)=0.9 v(xl9.xc0.q_b)=0 v(xl9.xc1.q)=0 v(xl9.xc1.q_b)=0.9
.ic v(xl10.xc0.q)=0.9 v(xl10.xc0.q_b)=0 v(xl10.xc1.q)=0 v(xl10.xc1.q_b)=0.9
.ic v(xl11.xc0.q)=0.9 v(xl11.xc0.q_b)=0 v(xl11.xc1.q)=0 v(xl11.xc1.q_b)=0.9
.ic v(xl12.xc0.q)=0.9 v(xl12.xc0.q_b)=0 v(xl12.xc1.q)=0 v(xl12.xc1.q_b)=0.9
.ic v(xl13.xc0.q)=0.9 v(xl13.xc0.q_b)=0 v(xl13.xc1.q)=0 v(xl13.xc1.q_b)=0.9
.ic v(xl14.xc0.q)=0.9 v(xl14.xc0.q_b)=0 v(xl14.xc1.q)=0 v(xl14.xc1.q_b)=0.9

.tran 20p 11n

* rwl rising to bit_out at 50 %, for a one and for a zero
.meas tran t_one trig v(rwl0) val='vdd/2' rise=1 targ v(bit_out_one) val='vdd/2' rise=1
.meas tran t_zero trig v(rwl1) val='vdd/2' rise=1 targ v(bit_out_zero) val='vdd/2' fall=1
.meas tran read_one_ns param='t_one*1e9'
.meas tran read_zero_ns param='t_zero*1e9'
.meas tran delay_ns param='max(t_one, t_zero)*1e9'

.end
