* read buffer with known fixed sizes
.subckt read_buf rbl rd_n bit_out vdd vss
xtrp tb  rbl vdd vdd sg13_lv_pmos w=1.20u l=0.14u $ trip point
xtrn tb  rbl vss vss sg13_lv_nmos w=0.60u l=0.13u $ was w=0.3u
xkpa kh  tb   vdd vdd sg13_lv_pmos l=0.50u w=0.15u $ l before w
xop bit_out tb vdd vdd sg13_lv_pmos w={col_out_wp} l=0.13u
xon bit_out tb vss vss sg13_lv_nmos w={col_out_wn} l=0.13u
.ends read_buf
