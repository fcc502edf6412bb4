* blocks for the netlist reader tests
.subckt half q q_b wbl wwl vdd vss
xpu q q_b vdd vdd sg13_lv_pmos w=0.15u l=0.30u
xpd q q_b vss vss sg13_lv_nmos w=0.30u l=0.13u
xax wbl wwl q vss sg13_lv_nmos w=0.31u l=0.13u $ access
.ends half

.subckt cell wbl wbl_b wwl vdd vss
xh0 q q_b wbl wwl vdd vss half
xh1 q_b q wbl_b wwl vdd vss half
.ends cell
