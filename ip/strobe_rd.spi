* read strobe buffer
.subckt strobe_rd rd rd_i rd_n vdd vss

* keeper enable, also the first stage
xrd_n_n rd_n rd vss vss sg13_lv_nmos w={rd_n_wn} l=0.13u $ logical-effort size for rd_n's 32 keeper gates, 16 rwl_b nor2 gates and its wire
xrd_n_p rd_n rd vdd vdd sg13_lv_pmos w={rd_n_wp} l=0.13u $ logical-effort size for rd_n's 32 keeper gates, 16 rwl_b nor2 gates and its wire

* internal strobe to the row decoders
xrd_i_n rd_i rd_n vss vss sg13_lv_nmos w={rd_i_wn} l=0.13u $ logical-effort size for 16 read gates
xrd_i_p rd_i rd_n vdd vdd sg13_lv_pmos w={rd_i_wp} l=0.2u $ off while idle, long for a third of the leakage

.ends strobe_rd
