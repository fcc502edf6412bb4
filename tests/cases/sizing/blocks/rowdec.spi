* row decoder slice, stand-in
.subckt rowdec a0 a1 a2 a3 wr_i rd_i wwl rwl rwl_b vdd vss
.ends rowdec
