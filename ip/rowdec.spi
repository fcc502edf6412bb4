* row decoder slice
.subckt rowdec a0 a1 a2 a3 wr_i rd_i rd_n wwl rwl rwl_b vdd vss

* address nand4
xsel_n_n3 sel_n a3 stack2 vss sg13_lv_nmos w=0.6u l=0.13u $ four-high stack, twice the unit 0.3u
xsel_n_n2 stack2 a2 stack1 vss sg13_lv_nmos w=0.6u l=0.13u $ four-high stack, twice the unit 0.3u
xsel_n_n1 stack1 a1 stack0 vss sg13_lv_nmos w=0.6u l=0.13u $ four-high stack, twice the unit 0.3u
xsel_n_n0 stack0 a0 vss vss sg13_lv_nmos w=0.6u l=0.13u $ four-high stack, twice the unit 0.3u
xsel_n_p0 sel_n a0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ unit pull-up, deselects the old row fast
xsel_n_p1 sel_n a1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ unit pull-up, deselects the old row fast
xsel_n_p2 sel_n a2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ unit pull-up, deselects the old row fast
xsel_n_p3 sel_n a3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ unit pull-up, deselects the old row fast

* row select
xsel_n sel sel_n vss vss sg13_lv_nmos w={dec_sel_wn} l=0.13u $ logical-effort size
xsel_p sel sel_n vdd vdd sg13_lv_pmos w={dec_sel_wp} l=0.2u $ off in 15 rows while idle, long for a third of the leakage

* write gate
xwrite_n_nw write_n wr_i wstack vss sg13_lv_nmos w=0.9u l=0.13u $ two-high stack, three units for fan-out to the word-line driver
xwrite_n_ns wstack sel vss vss sg13_lv_nmos w=0.9u l=0.13u $ two-high stack, three units for fan-out to the word-line driver
xwrite_n_pw write_n wr_i vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ turns the word line off fast for data hold
xwrite_n_ps write_n sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ turns the word line off fast for data hold

* write word line
xwwl_n wwl write_n vss vss sg13_lv_nmos w={dec_wwl_wn} l=0.13u $ logical-effort size
xwwl_p wwl write_n vdd vdd sg13_lv_pmos w={dec_wwl_wp} l=0.2u $ off while idle, long for a third of the leakage

* read gate
xread_n_nr read_n rd_i rstack vss sg13_lv_nmos w=0.9u l=0.13u $ two-high stack, three units for fan-out to the word-line driver
xread_n_ns rstack sel vss vss sg13_lv_nmos w=0.9u l=0.13u $ two-high stack, three units for fan-out to the word-line driver
xread_n_pr read_n rd_i vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ turns the word line off fast for data hold
xread_n_ps read_n sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ turns the word line off fast for data hold

* read word line
xrwl_n rwl read_n vss vss sg13_lv_nmos w={dec_rwl_wn} l=0.13u $ logical-effort size
xrwl_p rwl read_n vdd vdd sg13_lv_pmos w={dec_rwl_wp} l=0.2u $ off while idle, long for a third of the leakage

* Complement read word line: a nor2 of sel_n and rd_n drives the rwl_b
* inverter, so rwl_b still opens the gate's PMOS half a stage ahead of rwl,
* and rd_i carries no rwl_b gate.
xread_b_pr read_b rd_n bstack vdd sg13_lv_pmos w={dec_nor_wp} l=0.13u $ logical-effort size; rd_n, the late strobe, next to the output
xread_b_ps bstack sel_n vdd vdd sg13_lv_pmos w={dec_nor_wp} l=0.13u $ logical-effort size
xread_b_nr read_b rd_n vss vss sg13_lv_nmos w={dec_nor_wn} l=0.13u $ logical-effort size; on while idle
xread_b_ns read_b sel_n vss vss sg13_lv_nmos w={dec_nor_wn} l=0.13u $ logical-effort size
xrwl_b_n rwl_b read_b vss vss sg13_lv_nmos w={dec_rwlb_wn} l=0.13u $ logical-effort size; off while idle
xrwl_b_p rwl_b read_b vdd vdd sg13_lv_pmos w={dec_rwlb_wp} l=0.13u $ logical-effort size; on while idle

.ends rowdec
