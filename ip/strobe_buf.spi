* strobe buffer
.subckt strobe_buf s s_i s_n vdd vss wn1=0.3u wp1=0.45u wn2=0.3u wp2=0.45u

* inverted strobe
xs_n_n s_n s vss vss sg13_lv_nmos w={wn1} l=0.13u $ set per instance
xs_n_p s_n s vdd vdd sg13_lv_pmos w={wp1} l=0.13u $ set per instance

* internal strobe
xs_i_n s_i s_n vss vss sg13_lv_nmos w={wn2} l=0.13u $ set per instance
xs_i_p s_i s_n vdd vdd sg13_lv_pmos w={wp2} l=0.2u $ off while idle, long for a third of the leakage

.ends strobe_buf
