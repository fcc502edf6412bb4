* read buffer, stand-in
.subckt read_buf rbl rd_n bit_out vdd vss
.ends read_buf
