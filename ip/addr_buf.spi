* address buffer
.subckt addr_buf addr a a_n vdd vss

* complement line
xan_n a_n addr vss vss sg13_lv_nmos w={abuf_an_wn} l=0.13u $ logical-effort size
xan_p a_n addr vdd vdd sg13_lv_pmos w={abuf_an_wp} l=0.13u $ logical-effort size

* true line
xa_n a a_n vss vss sg13_lv_nmos w={abuf_a_wn} l=0.13u $ logical-effort size
xa_p a a_n vdd vdd sg13_lv_pmos w={abuf_a_wp} l=0.13u $ logical-effort size

.ends addr_buf
