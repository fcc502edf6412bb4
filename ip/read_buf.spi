* read buffer and keepers
.subckt read_buf rbl rd_n bit_out vdd vss

* trip inverter
xtrp tb  rbl vdd vdd sg13_lv_pmos w=1.20u l=0.13u $ trip point 0.52 vdd at tt, 0.49 to 0.55 over the corners
xtrn tb  rbl vss vss sg13_lv_nmos w=0.60u l=0.13u $ doubled from 0.3 um for about 30 ps at ss -40 C

* half keeper, enabled by rd_n while rd is high
xkpa kh  tb   vdd vdd sg13_lv_pmos w=0.15u l=0.50u $ weak, so a cell reading zero beats it 6.5 to 1 at ss 0.95 V -40 C
xkpe rbl rd_n kh  vdd sg13_lv_pmos w=0.15u l=0.50u $ enable in series; off while rd is low, so the keepers never fight

* low keeper while rd is low
xkn  rbl rd_n vss vss sg13_lv_nmos w=0.15u l=1.0u $ holds rbl 482 mV under the trip point against all 16 cells at ff 0.95 V 105 C (benches/keeper.sp); long, so a read beats it

* output driver
xop bit_out tb vdd vdd sg13_lv_pmos w={col_out_wp} l=0.13u $ logical-effort size for 10 fF
xon bit_out tb vss vss sg13_lv_nmos w={col_out_wn} l=0.13u $ logical-effort size for 10 fF

.ends read_buf
