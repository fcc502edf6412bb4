* bit cell half, stand-in
.subckt bit_half q q_b wbl wwl vdd vss
.ends bit_half
