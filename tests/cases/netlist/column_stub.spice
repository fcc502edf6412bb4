* column stub for the port-load tests
.subckt other a b
C9 a b 9f
.ends other
.subckt column rwl1 rwl_b1 rd_n vdd vss
X0 rbl rwl1 xc1_rq vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u
X1 rbl rwl1 xc1_rq vdd sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u
+ w=0.45u l=0.3u
X2 rbl rd_n vss vss sg13_lv_nmos w=0.15u l=1u
X3 tb rd_n vss vss sg13_lv_nmos w=0.3u l=0.13u
X4 rwl1 a vss vss sg13_lv_nmos w=5u l=0.13u
C0 rwl1 vss 2e-15
C1 rbl rwl1 1f
C2 rd_n vss 1f
C3 rbl vss 7f
.ends column
