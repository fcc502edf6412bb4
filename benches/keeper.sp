sram16x16 low keeper hold bench
* Every cell of the drawn column stores a one, so each read node rq is high
* and leaks into rbl through its off transmission gate. The low keeper alone
* holds rbl through 1 us of idle. Then row 0 is read and released (read-off
* against 16 leaking cells), a zero is written into row 1, and row 0 is read
* again before the address moves to row 1 with rd high.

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

* rows 0 and 1 of a column that is not drawn here, as in benches/column.sp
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
vaddr in_addr 0 pwl(0 0 1016n 0 1016.05n {vdd} 1026n {vdd} 1026.05n 0 1036n 0 1036.05n {vdd})
xbaddr addr in_addr vdd 0 sg13g2_buf_2
vrd in_rd 0 pwl(0 0 1000n 0 1000.05n {vdd} 1008n {vdd} 1008.05n 0 1028n 0 1028.05n {vdd} 1044n {vdd} 1044.05n 0)
xbrd rd in_rd vdd 0 sg13g2_buf_2
vwr in_wr 0 pwl(0 0 1018n 0 1018.05n {vdd} 1022n {vdd} 1022.05n 0)
xbwr wr_i in_wr vdd 0 sg13g2_buf_2
vlow in_low 0 0
vhigh in_high 0 {vdd}
xblow low in_low vdd 0 sg13g2_buf_2
xbhigh high in_high vdd 0 sg13g2_buf_2
xbbit bit_in in_low vdd 0 sg13g2_buf_2

* address bit 0 picks row 0 or row 1
xab0 addr a0 a_n0 vdd 0 addr_buf
xsrd rd rd_i rd_n vdd 0 strobe_rd
xrd0 a_n0 high high high wr_i rd_i rd_n wwl0 rwl0 rwl_b0 vdd 0 rowdec
xrd1 a0 high high high wr_i rd_i rd_n wwl1 rwl1 rwl_b1 vdd 0 rowdec

* the drawn column
xwd bit_in wbl wbl_b vdd 0 write_drv
xcol wbl wbl_b wwl0 wwl1 low low low low low low low low low low low low low low
+ rwl0 rwl1 low low low low low low low low low low low low low low
+ rwl_b0 rwl_b1 high high high high high high high high high high high high high high
+ rd_n bit_out vdd 0 column
cout bit_out 0 10f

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

* Take the trip point from a copy of read_buf whose input ramps over the idle.
* The copy draws its own mismatch, a few mV of trip shift against the column's.
* Its crossing is sought only before 990 ns, because a tb stuck at vdd would
* otherwise meet the ramp's end.
vramp ramp 0 pwl(0 0 1000n {vdd})
xtrip ramp high trip_out vdd 0 read_buf
ctrip trip_out 0 10f

* stored data, a one in every cell of the drawn column; .ic takes no
* parameter, so a one is 0.9 V and the latch restores the rail
.ic v(xcol.xc0.q)=0.9 v(xcol.xc0.q_b)=0 v(xcol.xc1.q)=0.9 v(xcol.xc1.q_b)=0
.ic v(xcol.xc2.q)=0.9 v(xcol.xc2.q_b)=0 v(xcol.xc3.q)=0.9 v(xcol.xc3.q_b)=0
.ic v(xcol.xc4.q)=0.9 v(xcol.xc4.q_b)=0 v(xcol.xc5.q)=0.9 v(xcol.xc5.q_b)=0
.ic v(xcol.xc6.q)=0.9 v(xcol.xc6.q_b)=0 v(xcol.xc7.q)=0.9 v(xcol.xc7.q_b)=0
.ic v(xcol.xc8.q)=0.9 v(xcol.xc8.q_b)=0 v(xcol.xc9.q)=0.9 v(xcol.xc9.q_b)=0
.ic v(xcol.xc10.q)=0.9 v(xcol.xc10.q_b)=0 v(xcol.xc11.q)=0.9 v(xcol.xc11.q_b)=0
.ic v(xcol.xc12.q)=0.9 v(xcol.xc12.q_b)=0 v(xcol.xc13.q)=0.9 v(xcol.xc13.q_b)=0
.ic v(xcol.xc14.q)=0.9 v(xcol.xc14.q_b)=0 v(xcol.xc15.q)=0.9 v(xcol.xc15.q_b)=0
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

* The idle needs no 20 ps steps; the source corners and the truncation error
* still place fine steps on every edge.
.tran 20p 1050n 0 1n
.save v(rd) v(rwl0) v(rwl1) v(bit_out) v(xcol.rbl) v(ramp) v(xtrip.tb)

* highest rbl through the idle, against the trip point
.meas tran rbl_max max v(xcol.rbl) from=0 to=1000n
.meas tran trip find v(ramp) when v(xtrip.tb)=v(ramp) to=990n
.meas tran rbl_max_mv param='rbl_max*1000'
.meas tran trip_mv param='trip*1000'
.meas tran margin_mv param='(trip - rbl_max)*1000'

* read of a one, read-off to 10 % of vdd, read of a zero after a one
.meas tran t_one trig v(rwl0) val='vdd/2' rise=1 targ v(bit_out) val='vdd/2' rise=1
.meas tran t_off trig v(rd) val='vdd/2' fall=1 targ v(bit_out) val='0.1*vdd' fall=1
.meas tran t_zero trig v(rwl1) val='vdd/2' rise=1 targ v(bit_out) val='vdd/2' fall=2
.meas tran read_one_ns param='t_one*1e9'
.meas tran read_off_ns param='t_off*1e9'
.meas tran read_zero_ns param='t_zero*1e9'

* bit_out at the end of each step
.meas tran out_one find v(bit_out) at=1007.9n
.meas tran out_off find v(bit_out) at=1015.9n
.meas tran out_again find v(bit_out) at=1035.9n
.meas tran out_zero find v(bit_out) at=1043.9n
.meas tran out_idle find v(bit_out) at=1049.9n
.meas tran errors param='(out_one < 0.8*vdd) + (out_off > 0.2*vdd) + (out_again < 0.8*vdd) + (out_zero > 0.2*vdd) + (out_idle > 0.2*vdd)'

.end
