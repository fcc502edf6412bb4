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
* wire estimates at 0.15 fF/um for a 4.0 um wide, 2.4 um tall cell
crbl rbl vss 6.51f $ 16 x 2.4 um plus 5 um to the trip inverter
cwbl wbl vss 5.76f $ 16 x 2.4 um
cwblb wbl_b vss 5.76f $ 16 x 2.4 um
* this column's 4.0 um of each row line and of rd_n
cwwl0 wwl0 vss 0.60f
crwl0 rwl0 vss 0.60f
crwlb0 rwl_b0 vss 0.60f
cwwl1 wwl1 vss 0.60f
crwl1 rwl1 vss 0.60f
crwlb1 rwl_b1 vss 0.60f
cwwl2 wwl2 vss 0.60f
crwl2 rwl2 vss 0.60f
crwlb2 rwl_b2 vss 0.60f
cwwl3 wwl3 vss 0.60f
crwl3 rwl3 vss 0.60f
crwlb3 rwl_b3 vss 0.60f
cwwl4 wwl4 vss 0.60f
crwl4 rwl4 vss 0.60f
crwlb4 rwl_b4 vss 0.60f
cwwl5 wwl5 vss 0.60f
crwl5 rwl5 vss 0.60f
crwlb5 rwl_b5 vss 0.60f
cwwl6 wwl6 vss 0.60f
crwl6 rwl6 vss 0.60f
crwlb6 rwl_b6 vss 0.60f
cwwl7 wwl7 vss 0.60f
crwl7 rwl7 vss 0.60f
crwlb7 rwl_b7 vss 0.60f
cwwl8 wwl8 vss 0.60f
crwl8 rwl8 vss 0.60f
crwlb8 rwl_b8 vss 0.60f
cwwl9 wwl9 vss 0.60f
crwl9 rwl9 vss 0.60f
crwlb9 rwl_b9 vss 0.60f
cwwl10 wwl10 vss 0.60f
crwl10 rwl10 vss 0.60f
crwlb10 rwl_b10 vss 0.60f
cwwl11 wwl11 vss 0.60f
crwl11 rwl11 vss 0.60f
crwlb11 rwl_b11 vss 0.60f
cwwl12 wwl12 vss 0.60f
crwl12 rwl12 vss 0.60f
crwlb12 rwl_b12 vss 0.60f
cwwl13 wwl13 vss 0.60f
crwl13 rwl13 vss 0.60f
crwlb13 rwl_b13 vss 0.60f
cwwl14 wwl14 vss 0.60f
crwl14 rwl14 vss 0.60f
crwlb14 rwl_b14 vss 0.60f
cwwl15 wwl15 vss 0.60f
crwl15 rwl15 vss 0.60f
crwlb15 rwl_b15 vss 0.60f
crdn rd_n vss 0.60f
.ends column
