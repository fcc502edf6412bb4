* 10T bit cell
.subckt bitcell wbl wbl_b wwl rwl rwl_b rbl vdd vss

* storage core
xh0 q   q_b wbl   wwl vdd vss bit_half
xh1 q_b q   wbl_b wwl vdd vss bit_half

* read inverter on q_b, so rq follows q
xrp rq  q_b vdd vdd sg13_lv_pmos w=0.60u l=0.30u $ rbl rests low, so a read of a one is the slow edge; 0.3 um long cuts the hot standby current by a third for 0.22 ns of tt access
xrn rq  q_b vss vss sg13_lv_nmos w=0.30u l=0.13u $ pulls rbl down 6.5 times harder than the half keeper at ss 0.95 V -40 C

* transmission gate to rbl
xtn rbl rwl   rq vss sg13_lv_nmos w=0.30u l=0.13u $ passes the low level
xtp rbl rwl_b rq vdd sg13_lv_pmos w=0.45u l=0.30u $ passes the high level; long as the read PMOS, since it leaks rq into rbl while idle

.ends bitcell
