* test netlist for the device count
.subckt leaf a b vdd vss
xn b a vss vss sg13_lv_nmos w=0.3u l=0.13u $ one
xp b a vdd vdd sg13_lv_pmos w=0.45u l=0.13u
.ends leaf
.subckt pair a c vdd vss
x1 a b vdd vss leaf
x2 b c vdd vss leaf
+ 
xk c vss vss
+ vss sg13_lv_nmos w=0.15u l=1.0u
cw c vss 1f
.ends pair
.subckt top a c vdd vss
xp0 a b vdd vss pair
xp1 b c vdd vss pair w=1u
xl c d vdd vss leaf
.ends top
.subckt broken a vdd vss
xq a vdd vss missing
.ends broken
