* column read path
* Run from the project root after a header deck with the title, models, .temp and
* .param vdd:  ngspice -b corner.sp benches/blocks/column_read.sp [over.sp]
* over.sp may set tu (time unit), bg (data of rows 2 to 15) and trw (rwl and rd_n edge).

* sequence, in time units
*  1  rd_n falls
*  2  rwl0 rises, a one read from a low rbl (t_read1_ns)
*  5  rwl0 falls and rwl1 rises with rd high, rbl falls against the half keeper (t_read0_ns)
*  8  rwl1 falls and rwl0 rises (t_read1b_ns)
* 11  rd_n rises and rwl0 falls, the low keeper pulls rbl down (t_off_ns, t_off_rbl_ns)

.include ip/sizes.spi
.include ip/bit_half.spi
.include ip/bitcell.spi
.include ip/read_buf.spi
.include ip/column.spi

.param tu = 1n
.param bg = 0
.param trw = 50p

vsup vdd 0 {vdd}
vgnd vss 0 0
vwbl  wbl   0 0
vwblb wbl_b 0 0

xcol wbl wbl_b
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwlb0 rwlb1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rd_n bit_out vdd vss column
cout bit_out 0 10f

vrdn  rd_n  0 pwl (0 {vdd} '1*tu' {vdd} '1*tu+trw' 0 '11*tu' 0 '11*tu+trw' {vdd})
vrwl0 rwl0  0 pwl (0 0 '2*tu' 0 '2*tu+trw' {vdd} '5*tu' {vdd} '5*tu+trw' 0 '8*tu' 0 '8*tu+trw' {vdd} '11*tu' {vdd} '11*tu+trw' 0)
vrwb0 rwlb0 0 pwl (0 {vdd} '2*tu' {vdd} '2*tu+trw' 0 '5*tu' 0 '5*tu+trw' {vdd} '8*tu' {vdd} '8*tu+trw' 0 '11*tu' 0 '11*tu+trw' {vdd})
vrwl1 rwl1  0 pwl (0 0 '5*tu' 0 '5*tu+trw' {vdd} '8*tu' {vdd} '8*tu+trw' 0)
vrwb1 rwlb1 0 pwl (0 {vdd} '5*tu' {vdd} '5*tu+trw' 0 '8*tu' 0 '8*tu+trw' {vdd})

.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.q_b)=0 v(xcol.xc1.q)=0 v(xcol.xc1.q_b)={vdd}
.ic v(xcol.xc2.q)='bg*vdd' v(xcol.xc2.q_b)='(1-bg)*vdd' v(xcol.xc3.q)='bg*vdd' v(xcol.xc3.q_b)='(1-bg)*vdd'
.ic v(xcol.xc4.q)='bg*vdd' v(xcol.xc4.q_b)='(1-bg)*vdd' v(xcol.xc5.q)='bg*vdd' v(xcol.xc5.q_b)='(1-bg)*vdd'
.ic v(xcol.xc6.q)='bg*vdd' v(xcol.xc6.q_b)='(1-bg)*vdd' v(xcol.xc7.q)='bg*vdd' v(xcol.xc7.q_b)='(1-bg)*vdd'
.ic v(xcol.xc8.q)='bg*vdd' v(xcol.xc8.q_b)='(1-bg)*vdd' v(xcol.xc9.q)='bg*vdd' v(xcol.xc9.q_b)='(1-bg)*vdd'
.ic v(xcol.xc10.q)='bg*vdd' v(xcol.xc10.q_b)='(1-bg)*vdd' v(xcol.xc11.q)='bg*vdd' v(xcol.xc11.q_b)='(1-bg)*vdd'
.ic v(xcol.xc12.q)='bg*vdd' v(xcol.xc12.q_b)='(1-bg)*vdd' v(xcol.xc13.q)='bg*vdd' v(xcol.xc13.q_b)='(1-bg)*vdd'
.ic v(xcol.xc14.q)='bg*vdd' v(xcol.xc14.q_b)='(1-bg)*vdd' v(xcol.xc15.q)='bg*vdd' v(xcol.xc15.q_b)='(1-bg)*vdd'

.tran '0.002*tu' '17*tu'
.meas tran t_read1  trig v(rwl0) val='vdd/2' rise=1 targ v(bit_out) val='vdd/2' rise=1
.meas tran t_read0  trig v(rwl1) val='vdd/2' rise=1 targ v(bit_out) val='vdd/2' fall=1
.meas tran t_read1b trig v(rwl0) val='vdd/2' rise=2 targ v(bit_out) val='vdd/2' rise=2
.meas tran t_off    trig v(rd_n) val='vdd/2' rise=1 targ v(bit_out) val='0.1*vdd' fall=2
.meas tran t_off_rbl trig v(rd_n) val='vdd/2' rise=1 targ v(xcol.rbl) val='0.1*vdd' fall=2
.meas tran t_rbl1 trig v(rwl0) val='vdd/2' rise=1 targ v(xcol.rbl) val='vdd/2' rise=1
.meas tran t_rbl0 trig v(rwl1) val='vdd/2' rise=1 targ v(xcol.rbl) val='vdd/2' fall=1
.meas tran rbl_hi find v(xcol.rbl) at='4.9*tu'
.meas tran rbl_lo find v(xcol.rbl) at='7.9*tu'
.meas tran t_rbl1_ns param='t_rbl1*1e9'
.meas tran t_rbl0_ns param='t_rbl0*1e9'
.meas tran t_read1_ns  param='t_read1*1e9'
.meas tran t_read0_ns  param='t_read0*1e9'
.meas tran t_read1b_ns param='t_read1b*1e9'
.meas tran t_off_ns    param='t_off*1e9'
.meas tran t_off_rbl_ns param='t_off_rbl*1e9'
