* bit column
.subckt column wbl wbl_b
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7
+ rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ rd_n bit_out vdd vss
xc0 wbl wbl_b wwl0 rwl0 rwl_b0 rbl vdd vss bitcell
xc1 wbl wbl_b wwl1 rwl1 rwl_b1 rbl vdd vss bitcell
xc2 wbl wbl_b wwl2 rwl2 rwl_b2 rbl vdd vss bitcell
xc3 wbl wbl_b wwl3 rwl3 rwl_b3 rbl vdd vss bitcell
xc4 wbl wbl_b wwl4 rwl4 rwl_b4 rbl vdd vss bitcell
xc5 wbl wbl_b wwl5 rwl5 rwl_b5 rbl vdd vss bitcell
xc6 wbl wbl_b wwl6 rwl6 rwl_b6 rbl vdd vss bitcell
xc7 wbl wbl_b wwl7 rwl7 rwl_b7 rbl vdd vss bitcell
xc8 wbl wbl_b wwl8 rwl8 rwl_b8 rbl vdd vss bitcell
xc9 wbl wbl_b wwl9 rwl9 rwl_b9 rbl vdd vss bitcell
xc10 wbl wbl_b wwl10 rwl10 rwl_b10 rbl vdd vss bitcell
xc11 wbl wbl_b wwl11 rwl11 rwl_b11 rbl vdd vss bitcell
xc12 wbl wbl_b wwl12 rwl12 rwl_b12 rbl vdd vss bitcell
xc13 wbl wbl_b wwl13 rwl13 rwl_b13 rbl vdd vss bitcell
xc14 wbl wbl_b wwl14 rwl14 rwl_b14 rbl vdd vss bitcell
xc15 wbl wbl_b wwl15 rwl15 rwl_b15 rbl vdd vss bitcell
xrb rbl rd_n bit_out vdd vss read_buf
.ends column
