* driver for the netlist reader tests
.subckt driver in out vdd vss
xn out in vss vss sg13_lv_nmos w={drv_wn} l=0.13u $ sized
xp out in vdd vdd sg13_lv_pmos w={drv_wp}
+ l=0.2u
xk out in vss vss sg13_lv_nmos w={drv_wk} l=0.13u
.ends driver
