* write strobe buffer
.subckt strobe_wr wr wr_i vdd vss

* first stage
xwr_n_n wr_n wr vss vss sg13_lv_nmos w={wr_n_wn} l=0.13u $ logical-effort size
xwr_n_p wr_n wr vdd vdd sg13_lv_pmos w={wr_n_wp} l=0.13u $ logical-effort size

* internal strobe, slow rise and fast fall
xwr_i_n wr_i wr_n vss vss sg13_lv_nmos w={wr_i_wn} l=0.13u $ logical-effort size, closes the word lines fast for data hold
xwr_i_p wr_i wr_n vdd vdd sg13_lv_pmos w={wr_i_wp} l=0.2u $ a quarter of the matching width, so the write window opens late

.ends strobe_wr
