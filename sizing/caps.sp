* sram16x16 input and load capacitances
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

* Block netlists, and the sizes of the fixed devices that the gate forms below
* copy (trip_n_w, keep_l and so on). sizing/gen_sizes.tcl reads those sizes
* from the block files and writes this file beside the run.
.include blocks.spi

.param vdd=1.2
.temp 25
.options method=gear reltol=1e-4

* Stand-in driver sizes for the blocks measured at their pins. A full-swing
* pin charge does not depend on them, and taking them from ip/sizes.spi would
* feed the generator's output back into its input. The rwl_b nor2 stands in
* at unit drive, the size that the nor2 form below has.
.param dec_sel_wn=0.3u dec_sel_wp=0.45u dec_wwl_wn=0.3u dec_wwl_wp=0.45u
.param dec_rwl_wn=0.3u dec_rwl_wp=0.45u dec_rwlb_wn=0.3u dec_rwlb_wp=0.45u
.param dec_nor_wn=0.3u dec_nor_wp=0.9u
.param col_out_wn=0.3u col_out_wp=0.45u

* slope loads
.param c_low=5f c_high=20f

vdd vdd 0 {vdd}

* gate forms
.subckt inv y a vdd vss wn=0.3u wp=0.45u lp=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l={lp}
.ends inv

* Pin a is next to the output. Widths follow the row decoder's gates.
.subckt nand2 y a b vdd vss
xna y a mid vss sg13_lv_nmos w=0.9u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.9u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends nand2

.subckt nand4 y a b c d vdd vss
xna y a s2 vss sg13_lv_nmos w=0.6u l=0.13u
xnb s2 b s1 vss sg13_lv_nmos w=0.6u l=0.13u
xnc s1 c s0 vss sg13_lv_nmos w=0.6u l=0.13u
xnd s0 d vss vss sg13_lv_nmos w=0.6u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpd y d vdd vdd sg13_lv_pmos w=0.45u l=0.13u
.ends nand4

* rwl_b nor2 at unit drive, rd_n on pin a next to the output and sel_n on pin b
.subckt nor2 y a b vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa y a mid vdd sg13_lv_pmos w=0.9u l=0.13u
xpb mid b vdd vdd sg13_lv_pmos w=0.9u l=0.13u
.ends nor2

* last delay stage of the write driver
.subckt delay y a vdd vss
xn1 y a nmid vss sg13_lv_nmos w={delay_n1_w} l={delay_n1_l}
xn0 nmid a vss vss sg13_lv_nmos w={delay_n0_w} l={delay_n0_l}
xp1 y a pmid vdd sg13_lv_pmos w={delay_p1_w} l={delay_p1_l}
xp0 pmid a vdd vdd sg13_lv_pmos w={delay_p0_w} l={delay_p0_l}
.ends delay

* first stage of the write driver's complement branch
.subckt comp y a vdd vss
xn y a vss vss sg13_lv_nmos w={comp_n_w} l={comp_n_l}
xp y a vdd vdd sg13_lv_pmos w={comp_p_w} l={comp_p_l}
.ends comp

* trip inverter of the read buffer
.subckt trip y a vdd vss
xn y a vss vss sg13_lv_nmos w={trip_n_w} l={trip_n_l}
xp y a vdd vdd sg13_lv_pmos w={trip_p_w} l={trip_p_l}
.ends trip

* unit inverter, fanout of four
va_inv a_inv 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xinv y_inv a_inv vdd 0 inv
xinv_l1 l_inv1 y_inv vdd 0 inv
xinv_l2 l_inv2 y_inv vdd 0 inv
xinv_l3 l_inv3 y_inv vdd 0 inv
xinv_l4 l_inv4 y_inv vdd 0 inv

* kit inverter, fanout of four
va_inv1 a_inv1 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xinv1 y_inv1 a_inv1 vdd 0 sg13g2_inv_1
xinv1_l y_inv1_l y_inv1 vdd 0 sg13g2_inv_4

* kit inverter with its output held at mid-rail, so no Miller charge
va_inv1m a_inv1m 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xinv1m y_inv1m a_inv1m vdd 0 sg13g2_inv_1
vy_inv1m y_inv1m 0 {vdd/2}

* Drivers whose PMOS is 0.2 um long for leakage: unit form, and the wr_i
* form at four units with a pull-up a quarter of the matching PMOS
va_long a_long 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xlong y_long a_long vdd 0 inv lp=0.2u
xlong_l y_long_l y_long vdd 0 inv wn=1.2u wp=1.8u

va_skew a_skew 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xskew y_skew a_skew vdd 0 inv wn=1.2u wp=0.45u lp=0.2u
xskew_l y_skew_l y_skew vdd 0 inv wn=1.2u wp=1.8u

* gate forms, fanout of four
va_nand2 a_nand2 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xnand2 y_nand2 a_nand2 vdd vdd 0 nand2
xnand2_l y_nand2_l y_nand2 vdd 0 inv wn=1.2u wp=1.8u

va_nand2b b_nand2b 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xnand2b y_nand2b vdd b_nand2b vdd 0 nand2
xnand2b_l y_nand2b_l y_nand2b vdd 0 inv wn=1.2u wp=1.8u

va_nand4 a_nand4 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xnand4 y_nand4 a_nand4 vdd vdd vdd vdd 0 nand4
xnand4_l y_nand4_l y_nand4 vdd 0 inv wn=1.2u wp=1.8u

va_nor2 a_nor2 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xnor2 y_nor2 a_nor2 0 vdd 0 nor2
xnor2_l y_nor2_l y_nor2 vdd 0 inv wn=1.2u wp=1.8u

va_nor2b b_nor2b 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xnor2b y_nor2b 0 b_nor2b vdd 0 nor2
xnor2b_l y_nor2b_l y_nor2b vdd 0 inv wn=1.2u wp=1.8u

va_delay a_delay 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xdelay y_delay a_delay vdd 0 delay
xdelay_l y_delay_l y_delay vdd 0 inv

va_comp a_comp 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xcomp y_comp a_comp vdd 0 comp
xcomp_l y_comp_l y_comp vdd 0 inv

va_trip a_trip 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xtrip y_trip a_trip vdd 0 trip
xtrip_l y_trip_l y_trip vdd 0 inv wn=1.2u wp=1.8u

* half-keeper gate of the read buffer, channel at vdd
va_keep a_keep 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xkeep vdd a_keep vdd vdd sg13_lv_pmos w={keep_w} l={keep_l}

* bit cell word lines: q low with wbl low, so the access and read NMOS invert
va_wwl wwl 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xcell_wwl 0 vdd wwl 0 vdd 0 vdd 0 bitcell
va_rwl rwl 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xcell_rwl 0 vdd 0 rwl 0 0 vdd 0 bitcell

* q high with rbl high, so the read PMOS inverts
va_rwlb rwl_b 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xcell_rwlb vdd 0 0 vdd rwl_b vdd vdd 0 bitcell

* bit cell drains, unselected
va_wbl wbl 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xcell_wbl wbl vdd 0 0 vdd 0 vdd 0 bitcell
va_rbl rbl 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xcell_rbl 0 vdd 0 0 vdd rbl vdd 0 bitcell

.ic v(xcell_wwl.q)=0 v(xcell_wwl.q_b)=1.2 v(xcell_rwl.q)=0 v(xcell_rwl.q_b)=1.2
.ic v(xcell_rwlb.q)=1.2 v(xcell_rwlb.q_b)=0
.ic v(xcell_wbl.q)=0 v(xcell_wbl.q_b)=1.2 v(xcell_rbl.q)=0 v(xcell_rbl.q_b)=1.2

* row decoder pins, row selected and the strobes idle (rd_n high)
va_dec_a3 dec_a3 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xdec_a3 vdd vdd vdd dec_a3 0 0 vdd dec_a3_wwl dec_a3_rwl dec_a3_rwlb vdd 0 rowdec
va_dec_a0 dec_a0 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xdec_a0 dec_a0 vdd vdd vdd 0 0 vdd dec_a0_wwl dec_a0_rwl dec_a0_rwlb vdd 0 rowdec
va_dec_wr dec_wr 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xdec_wr vdd vdd vdd vdd dec_wr 0 vdd dec_wr_wwl dec_wr_rwl dec_wr_rwlb vdd 0 rowdec
va_dec_rd dec_rd 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xdec_rd vdd vdd vdd vdd 0 dec_rd vdd dec_rd_wwl dec_rd_rwl dec_rd_rwlb vdd 0 rowdec
va_dec_rdn dec_rdn 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xdec_rdn vdd vdd vdd vdd 0 0 dec_rdn dec_rdn_wwl dec_rdn_rwl dec_rdn_rwlb vdd 0 rowdec

* read buffer rd_n pin, rbl held low
va_rdn rdn 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xrbuf 0 rdn rbuf_out vdd 0 read_buf

* slope pairs driven by one ramp
va_slope slope 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
xs_inv_lo s_inv_lo slope vdd 0 inv
cs_inv_lo s_inv_lo 0 {c_low}
xs_inv_hi s_inv_hi slope vdd 0 inv
cs_inv_hi s_inv_hi 0 {c_high}
xs_nand2_lo s_nand2_lo slope vdd vdd 0 nand2
cs_nand2_lo s_nand2_lo 0 {c_low}
xs_nand2_hi s_nand2_hi slope vdd vdd 0 nand2
cs_nand2_hi s_nand2_hi 0 {c_high}
xs_nand4_lo s_nand4_lo slope vdd vdd vdd vdd 0 nand4
cs_nand4_lo s_nand4_lo 0 {c_low}
xs_nand4_hi s_nand4_hi slope vdd vdd vdd vdd 0 nand4
cs_nand4_hi s_nand4_hi 0 {c_high}
xs_long_lo s_long_lo slope vdd 0 inv lp=0.2u
cs_long_lo s_long_lo 0 {c_low}
xs_long_hi s_long_hi slope vdd 0 inv lp=0.2u
cs_long_hi s_long_hi 0 {c_high}
xs_nor2_lo s_nor2_lo 0 slope vdd 0 nor2
cs_nor2_lo s_nor2_lo 0 {c_low}
xs_nor2_hi s_nor2_hi 0 slope vdd 0 nor2
cs_nor2_hi s_nor2_hi 0 {c_high}
xs_delay_lo s_delay_lo slope vdd 0 delay
cs_delay_lo s_delay_lo 0 {c_low}
xs_delay_hi s_delay_hi slope vdd 0 delay
cs_delay_hi s_delay_hi 0 {c_high}
xs_comp_lo s_comp_lo slope vdd 0 comp
cs_comp_lo s_comp_lo 0 {c_low}
xs_comp_hi s_comp_hi slope vdd 0 comp
cs_comp_hi s_comp_hi 0 {c_high}
xs_trip_lo s_trip_lo slope vdd 0 trip
cs_trip_lo s_trip_lo 0 {c_low}
xs_trip_hi s_trip_hi slope vdd 0 trip
cs_trip_hi s_trip_hi 0 {c_high}

.tran 5p 9n

* Integrate each source over its rise and its fall and print the charge per
* volt in fF. Current into a source's positive node counts positive, so the
* rise gives a negative charge.
.meas tran q_inv_r integ i(va_inv) from=0.5n to=4.5n
.meas tran q_inv_f integ i(va_inv) from=4.5n to=8.5n
.meas tran c_inv param='(q_inv_f - q_inv_r) / (2 * vdd) * 1e15'
.meas tran q_inv1_r integ i(va_inv1) from=0.5n to=4.5n
.meas tran q_inv1_f integ i(va_inv1) from=4.5n to=8.5n
.meas tran c_inv1 param='(q_inv1_f - q_inv1_r) / (2 * vdd) * 1e15'
.meas tran q_inv1m_r integ i(va_inv1m) from=0.5n to=4.5n
.meas tran q_inv1m_f integ i(va_inv1m) from=4.5n to=8.5n
.meas tran c_inv1_mid param='(q_inv1m_f - q_inv1m_r) / (2 * vdd) * 1e15'
.meas tran q_long_r integ i(va_long) from=0.5n to=4.5n
.meas tran q_long_f integ i(va_long) from=4.5n to=8.5n
.meas tran c_long param='(q_long_f - q_long_r) / (2 * vdd) * 1e15'
.meas tran q_skew_r integ i(va_skew) from=0.5n to=4.5n
.meas tran q_skew_f integ i(va_skew) from=4.5n to=8.5n
.meas tran c_skew4 param='(q_skew_f - q_skew_r) / (2 * vdd) * 1e15'
.meas tran q_nand2_r integ i(va_nand2) from=0.5n to=4.5n
.meas tran q_nand2_f integ i(va_nand2) from=4.5n to=8.5n
.meas tran c_nand2 param='(q_nand2_f - q_nand2_r) / (2 * vdd) * 1e15'
.meas tran q_nand2b_r integ i(va_nand2b) from=0.5n to=4.5n
.meas tran q_nand2b_f integ i(va_nand2b) from=4.5n to=8.5n
.meas tran c_nand2_b param='(q_nand2b_f - q_nand2b_r) / (2 * vdd) * 1e15'
.meas tran q_nand4_r integ i(va_nand4) from=0.5n to=4.5n
.meas tran q_nand4_f integ i(va_nand4) from=4.5n to=8.5n
.meas tran c_nand4 param='(q_nand4_f - q_nand4_r) / (2 * vdd) * 1e15'
.meas tran q_nor2_r integ i(va_nor2) from=0.5n to=4.5n
.meas tran q_nor2_f integ i(va_nor2) from=4.5n to=8.5n
.meas tran c_nor2 param='(q_nor2_f - q_nor2_r) / (2 * vdd) * 1e15'
.meas tran q_nor2b_r integ i(va_nor2b) from=0.5n to=4.5n
.meas tran q_nor2b_f integ i(va_nor2b) from=4.5n to=8.5n
.meas tran c_nor2_b param='(q_nor2b_f - q_nor2b_r) / (2 * vdd) * 1e15'
.meas tran q_delay_r integ i(va_delay) from=0.5n to=4.5n
.meas tran q_delay_f integ i(va_delay) from=4.5n to=8.5n
.meas tran c_delay param='(q_delay_f - q_delay_r) / (2 * vdd) * 1e15'
.meas tran q_comp_r integ i(va_comp) from=0.5n to=4.5n
.meas tran q_comp_f integ i(va_comp) from=4.5n to=8.5n
.meas tran c_comp param='(q_comp_f - q_comp_r) / (2 * vdd) * 1e15'
.meas tran q_trip_r integ i(va_trip) from=0.5n to=4.5n
.meas tran q_trip_f integ i(va_trip) from=4.5n to=8.5n
.meas tran c_trip param='(q_trip_f - q_trip_r) / (2 * vdd) * 1e15'
.meas tran q_keep_r integ i(va_keep) from=0.5n to=4.5n
.meas tran q_keep_f integ i(va_keep) from=4.5n to=8.5n
.meas tran c_keep param='(q_keep_f - q_keep_r) / (2 * vdd) * 1e15'
.meas tran q_wwl_r integ i(va_wwl) from=0.5n to=4.5n
.meas tran q_wwl_f integ i(va_wwl) from=4.5n to=8.5n
.meas tran c_wwl param='(q_wwl_f - q_wwl_r) / (2 * vdd) * 1e15'
.meas tran q_rwl_r integ i(va_rwl) from=0.5n to=4.5n
.meas tran q_rwl_f integ i(va_rwl) from=4.5n to=8.5n
.meas tran c_rwl param='(q_rwl_f - q_rwl_r) / (2 * vdd) * 1e15'
.meas tran q_rwlb_r integ i(va_rwlb) from=0.5n to=4.5n
.meas tran q_rwlb_f integ i(va_rwlb) from=4.5n to=8.5n
.meas tran c_rwl_b param='(q_rwlb_f - q_rwlb_r) / (2 * vdd) * 1e15'
.meas tran q_wbl_r integ i(va_wbl) from=0.5n to=4.5n
.meas tran q_wbl_f integ i(va_wbl) from=4.5n to=8.5n
.meas tran c_wbl param='(q_wbl_f - q_wbl_r) / (2 * vdd) * 1e15'
.meas tran q_rbl_r integ i(va_rbl) from=0.5n to=4.5n
.meas tran q_rbl_f integ i(va_rbl) from=4.5n to=8.5n
.meas tran c_rbl param='(q_rbl_f - q_rbl_r) / (2 * vdd) * 1e15'
.meas tran q_dec_a3_r integ i(va_dec_a3) from=0.5n to=4.5n
.meas tran q_dec_a3_f integ i(va_dec_a3) from=4.5n to=8.5n
.meas tran c_dec_a3 param='(q_dec_a3_f - q_dec_a3_r) / (2 * vdd) * 1e15'
.meas tran q_dec_a0_r integ i(va_dec_a0) from=0.5n to=4.5n
.meas tran q_dec_a0_f integ i(va_dec_a0) from=4.5n to=8.5n
.meas tran c_dec_a0 param='(q_dec_a0_f - q_dec_a0_r) / (2 * vdd) * 1e15'
.meas tran q_dec_wr_r integ i(va_dec_wr) from=0.5n to=4.5n
.meas tran q_dec_wr_f integ i(va_dec_wr) from=4.5n to=8.5n
.meas tran c_dec_wr_i param='(q_dec_wr_f - q_dec_wr_r) / (2 * vdd) * 1e15'
.meas tran q_dec_rd_r integ i(va_dec_rd) from=0.5n to=4.5n
.meas tran q_dec_rd_f integ i(va_dec_rd) from=4.5n to=8.5n
.meas tran c_dec_rd_i param='(q_dec_rd_f - q_dec_rd_r) / (2 * vdd) * 1e15'
.meas tran q_dec_rdn_r integ i(va_dec_rdn) from=0.5n to=4.5n
.meas tran q_dec_rdn_f integ i(va_dec_rdn) from=4.5n to=8.5n
.meas tran c_dec_rd_n param='(q_dec_rdn_f - q_dec_rdn_r) / (2 * vdd) * 1e15'
.meas tran q_rdn_r integ i(va_rdn) from=0.5n to=4.5n
.meas tran q_rdn_f integ i(va_rdn) from=4.5n to=8.5n
.meas tran c_rd_n param='(q_rdn_f - q_rdn_r) / (2 * vdd) * 1e15'

* Average the rise and fall delays at each load and print the slope in ps/fF.
.meas tran t_inv_lo_f trig v(slope) val='vdd/2' rise=1 targ v(s_inv_lo) val='vdd/2' fall=1
.meas tran t_inv_lo_r trig v(slope) val='vdd/2' fall=1 targ v(s_inv_lo) val='vdd/2' rise=1
.meas tran t_inv_hi_f trig v(slope) val='vdd/2' rise=1 targ v(s_inv_hi) val='vdd/2' fall=1
.meas tran t_inv_hi_r trig v(slope) val='vdd/2' fall=1 targ v(s_inv_hi) val='vdd/2' rise=1
.meas tran s_inv param='(t_inv_hi_f + t_inv_hi_r - t_inv_lo_f - t_inv_lo_r) / (2 * (c_high - c_low)) * 1e-3'
.meas tran t_nand2_lo_f trig v(slope) val='vdd/2' rise=1 targ v(s_nand2_lo) val='vdd/2' fall=1
.meas tran t_nand2_lo_r trig v(slope) val='vdd/2' fall=1 targ v(s_nand2_lo) val='vdd/2' rise=1
.meas tran t_nand2_hi_f trig v(slope) val='vdd/2' rise=1 targ v(s_nand2_hi) val='vdd/2' fall=1
.meas tran t_nand2_hi_r trig v(slope) val='vdd/2' fall=1 targ v(s_nand2_hi) val='vdd/2' rise=1
.meas tran s_nand2 param='(t_nand2_hi_f + t_nand2_hi_r - t_nand2_lo_f - t_nand2_lo_r) / (2 * (c_high - c_low)) * 1e-3'
.meas tran t_nand4_lo_f trig v(slope) val='vdd/2' rise=1 targ v(s_nand4_lo) val='vdd/2' fall=1
.meas tran t_nand4_lo_r trig v(slope) val='vdd/2' fall=1 targ v(s_nand4_lo) val='vdd/2' rise=1
.meas tran t_nand4_hi_f trig v(slope) val='vdd/2' rise=1 targ v(s_nand4_hi) val='vdd/2' fall=1
.meas tran t_nand4_hi_r trig v(slope) val='vdd/2' fall=1 targ v(s_nand4_hi) val='vdd/2' rise=1
.meas tran s_nand4 param='(t_nand4_hi_f + t_nand4_hi_r - t_nand4_lo_f - t_nand4_lo_r) / (2 * (c_high - c_low)) * 1e-3'
.meas tran t_long_lo_f trig v(slope) val='vdd/2' rise=1 targ v(s_long_lo) val='vdd/2' fall=1
.meas tran t_long_lo_r trig v(slope) val='vdd/2' fall=1 targ v(s_long_lo) val='vdd/2' rise=1
.meas tran t_long_hi_f trig v(slope) val='vdd/2' rise=1 targ v(s_long_hi) val='vdd/2' fall=1
.meas tran t_long_hi_r trig v(slope) val='vdd/2' fall=1 targ v(s_long_hi) val='vdd/2' rise=1
.meas tran s_long param='(t_long_hi_f + t_long_hi_r - t_long_lo_f - t_long_lo_r) / (2 * (c_high - c_low)) * 1e-3'
.meas tran t_nor2_lo_f trig v(slope) val='vdd/2' rise=1 targ v(s_nor2_lo) val='vdd/2' fall=1
.meas tran t_nor2_lo_r trig v(slope) val='vdd/2' fall=1 targ v(s_nor2_lo) val='vdd/2' rise=1
.meas tran t_nor2_hi_f trig v(slope) val='vdd/2' rise=1 targ v(s_nor2_hi) val='vdd/2' fall=1
.meas tran t_nor2_hi_r trig v(slope) val='vdd/2' fall=1 targ v(s_nor2_hi) val='vdd/2' rise=1
.meas tran s_nor2 param='(t_nor2_hi_f + t_nor2_hi_r - t_nor2_lo_f - t_nor2_lo_r) / (2 * (c_high - c_low)) * 1e-3'
.meas tran t_delay_lo_f trig v(slope) val='vdd/2' rise=1 targ v(s_delay_lo) val='vdd/2' fall=1
.meas tran t_delay_lo_r trig v(slope) val='vdd/2' fall=1 targ v(s_delay_lo) val='vdd/2' rise=1
.meas tran t_delay_hi_f trig v(slope) val='vdd/2' rise=1 targ v(s_delay_hi) val='vdd/2' fall=1
.meas tran t_delay_hi_r trig v(slope) val='vdd/2' fall=1 targ v(s_delay_hi) val='vdd/2' rise=1
.meas tran s_delay param='(t_delay_hi_f + t_delay_hi_r - t_delay_lo_f - t_delay_lo_r) / (2 * (c_high - c_low)) * 1e-3'
.meas tran t_comp_lo_f trig v(slope) val='vdd/2' rise=1 targ v(s_comp_lo) val='vdd/2' fall=1
.meas tran t_comp_lo_r trig v(slope) val='vdd/2' fall=1 targ v(s_comp_lo) val='vdd/2' rise=1
.meas tran t_comp_hi_f trig v(slope) val='vdd/2' rise=1 targ v(s_comp_hi) val='vdd/2' fall=1
.meas tran t_comp_hi_r trig v(slope) val='vdd/2' fall=1 targ v(s_comp_hi) val='vdd/2' rise=1
.meas tran s_comp param='(t_comp_hi_f + t_comp_hi_r - t_comp_lo_f - t_comp_lo_r) / (2 * (c_high - c_low)) * 1e-3'
.meas tran t_trip_lo_f trig v(slope) val='vdd/2' rise=1 targ v(s_trip_lo) val='vdd/2' fall=1
.meas tran t_trip_lo_r trig v(slope) val='vdd/2' fall=1 targ v(s_trip_lo) val='vdd/2' rise=1
.meas tran t_trip_hi_f trig v(slope) val='vdd/2' rise=1 targ v(s_trip_hi) val='vdd/2' fall=1
.meas tran t_trip_hi_r trig v(slope) val='vdd/2' fall=1 targ v(s_trip_hi) val='vdd/2' rise=1
.meas tran s_trip param='(t_trip_hi_f + t_trip_hi_r - t_trip_lo_f - t_trip_lo_r) / (2 * (c_high - c_low)) * 1e-3'

.end
