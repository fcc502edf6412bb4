* Hand-written test case for the least-pulse deck: a column and a row
* decoder with one gate on each port that the deck loads, not extracted

.subckt column wbl wbl_b wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15 rd_n bit_out vdd vss
xrd_n vss rd_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xwwl7 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xwwl8 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrwl7 vss rwl7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrwl8 vss rwl8 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrwl_b7 vdd rwl_b7 vdd vdd sg13_lv_pmos w=0.45u l=0.3u
xrwl_b8 vdd rwl_b8 vdd vdd sg13_lv_pmos w=0.45u l=0.3u
.ends column

.subckt rowdec a0 a1 a2 a3 wr_i rd_i rd_n wwl rwl rwl_b vdd vss
xa0 vss a0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xa1 vss a1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xa2 vss a2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xa3 vss a3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xwr_i vss wr_i vss vss sg13_lv_nmos w=0.6u l=0.13u
xrd_i vss rd_i vss vss sg13_lv_nmos w=0.6u l=0.13u
xrd_n vdd rd_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u
.ends rowdec
