* write driver with known fixed sizes
.subckt write_drv bit_in wbl wbl_b vdd vss
* xdelay4_n1 delay4 delay3 nstack4 vss sg13_lv_nmos w=0.9u l=0.9u
xdelay4_n10 delay4 delay3 nstack4 vss sg13_lv_nmos w=0.8u l=0.8u
xdelay4_n1 delay4 delay3 nstack4 vss sg13_lv_nmos w=0.15u l=0.13u
xdelay4_n0 nstack4 delay3 vss vss sg13_lv_nmos w=0.16u l=0.14u
xdelay4_p1 delay4 delay3 pstack4 vdd sg13_lv_pmos w=0.3u l=0.15u
xdelay4_p0 pstack4 delay3 vdd vdd sg13_lv_pmos w=0.31u l=0.16u
XCOMP_N_N comp_n delay4 vss vss sg13_lv_nmos W=0.17u L=0.13u
xcomp_n_p comp_n delay4 vdd vdd sg13_lv_pmos w=0.18u l=0.2u
.ends write_drv
