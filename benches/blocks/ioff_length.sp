Off current against channel length
* Run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2:
* ngspice -b ioff_length.sp (fast corner, 105 C, 1.0 V)

.lib cornerMOSlv.lib mos_ff
.temp 105
.param vdd=1.0

vdd vdd 0 {vdd}

* one micrometre of width at each length, gate and source at 0
xn13 vdd 0 s13 0 sg13_lv_nmos w=1u l=0.13u
xn20 vdd 0 s20 0 sg13_lv_nmos w=1u l=0.20u
xn50 vdd 0 s50 0 sg13_lv_nmos w=1u l=0.50u
xp13 0 vdd p13 vdd sg13_lv_pmos w=1u l=0.13u
xp20 0 vdd p20 vdd sg13_lv_pmos w=1u l=0.20u
xp50 0 vdd p50 vdd sg13_lv_pmos w=1u l=0.50u
vn13 s13 0 0
vn20 s20 0 0
vn50 s50 0 0
vp13 vdd p13 0
vp20 vdd p20 0
vp50 vdd p50 0

.control
op
let n130 = vn13#branch*1e9
let n200 = vn20#branch*1e9
let n500 = vn50#branch*1e9
let p130 = vp13#branch*1e9
let p200 = vp20#branch*1e9
let p500 = vp50#branch*1e9
print n130 n200 n500 p130 p200 p500
.endc
.end
