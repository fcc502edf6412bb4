* write driver
.subckt write_drv bit_in wbl wbl_b vdd vss

* delay stage 1
xdelay1_n1 delay1 bit_in nstack1 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, stacked to slow and to cut leakage
xdelay1_n0 nstack1 bit_in vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, stacked to slow and to cut leakage
xdelay1_p1 delay1 bit_in pstack1 vdd sg13_lv_pmos w=0.3u l=0.13u $ stacked, twice the NMOS for equal edges
xdelay1_p0 pstack1 bit_in vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ stacked, twice the NMOS for equal edges

* delay stage 2
xdelay2_n1 delay2 delay1 nstack2 vss sg13_lv_nmos w=0.15u l=0.18u $ stacked, 0.18 um long for a data-hold ratio above 1.5
xdelay2_n0 nstack2 delay1 vss vss sg13_lv_nmos w=0.15u l=0.18u $ stacked, 0.18 um long for a data-hold ratio above 1.5
xdelay2_p1 delay2 delay1 pstack2 vdd sg13_lv_pmos w=0.3u l=0.18u $ stacked, 0.18 um long for a data-hold ratio above 1.5
xdelay2_p0 pstack2 delay1 vdd vdd sg13_lv_pmos w=0.3u l=0.18u $ stacked, 0.18 um long for a data-hold ratio above 1.5

* delay stage 3
xdelay3_n1 delay3 delay2 nstack3 vss sg13_lv_nmos w=0.15u l=0.18u $ stacked, 0.18 um long for a data-hold ratio above 1.5
xdelay3_n0 nstack3 delay2 vss vss sg13_lv_nmos w=0.15u l=0.18u $ stacked, 0.18 um long for a data-hold ratio above 1.5
xdelay3_p1 delay3 delay2 pstack3 vdd sg13_lv_pmos w=0.3u l=0.18u $ stacked, 0.18 um long for a data-hold ratio above 1.5
xdelay3_p0 pstack3 delay2 vdd vdd sg13_lv_pmos w=0.3u l=0.18u $ stacked, 0.18 um long for a data-hold ratio above 1.5

* delay stage 4
xdelay4_n1 delay4 delay3 nstack4 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, stacked to slow and to cut leakage
xdelay4_n0 nstack4 delay3 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, stacked to slow and to cut leakage
xdelay4_p1 delay4 delay3 pstack4 vdd sg13_lv_pmos w=0.3u l=0.13u $ stacked, twice the NMOS for equal edges
xdelay4_p0 pstack4 delay3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ stacked, twice the NMOS for equal edges

* true data predriver
xdata_n_n data_n delay4 vss vss sg13_lv_nmos w={wdrv_data_wn} l=0.13u $ logical-effort size
xdata_n_p data_n delay4 vdd vdd sg13_lv_pmos w={wdrv_data_wp} l=0.2u $ long for a third of the idle leakage

* true bit line
xwbl_n wbl data_n vss vss sg13_lv_nmos w={wdrv_wbl_wn} l=0.13u $ logical-effort size
xwbl_p wbl data_n vdd vdd sg13_lv_pmos w={wdrv_wbl_wp} l=0.2u $ long for a third of the idle leakage

* complement predrivers
xcomp_n_n comp_n delay4 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, so the last delay stage stays near a stage effort of 4
xcomp_n_p comp_n delay4 vdd vdd sg13_lv_pmos w=0.15u l=0.2u $ minimum, long for a third of the idle leakage
xcomp_n comp comp_n vss vss sg13_lv_nmos w={wdrv_comp_wn} l=0.13u $ logical-effort size
xcomp_p comp comp_n vdd vdd sg13_lv_pmos w={wdrv_comp_wp} l=0.2u $ long for a third of the idle leakage

* complement bit line
xwbl_b_n wbl_b comp vss vss sg13_lv_nmos w={wdrv_wblb_wn} l=0.13u $ logical-effort size
xwbl_b_p wbl_b comp vdd vdd sg13_lv_pmos w={wdrv_wblb_wp} l=0.2u $ long for a third of the idle leakage

.ends write_drv
