* bit cell half
.subckt bit_half q q_b wbl wwl vdd vss
xpu q   q_b vdd vdd sg13_lv_pmos w=0.15u l=0.30u $ weak pull-up, knee of the write-margin length sweep at sf 0.95 V -40 C
xpd q   q_b vss vss sg13_lv_nmos w=0.30u l=0.13u $ equal to the access device; a wider one lowered both margins
xax wbl wwl q   vss sg13_lv_nmos w=0.30u l=0.13u $ 0.3 um keeps the write margin clear of 60 mV after 3 sigma
.ends bit_half
