sram16x16 address buffer bench

.include ../ip/sizes.spi
.include ../ip/addr_buf.spi

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* addr rises at 1 ns and falls at 3 ns
vaddr addr_src 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xbuf_addr addr addr_src vbench 0 sg13g2_buf_2

xdut addr a a_n vdd 0 addr_buf

* Each line drives one input of 8 row decoders' nand4 (ip/rowdec.spi): a
* 0.6 um NMOS of the four-high stack and a 0.45 um PMOS, 8 of each, and
* about 50 um of Metal2 bus at 0.15 fF/um.
xg_a_n 0 a 0 0 sg13_lv_nmos w=4.8u l=0.13u
xg_a_p vdd a vdd vdd sg13_lv_pmos w=3.6u l=0.13u
cw_a a 0 7.5f
xg_a_n_n 0 a_n 0 0 sg13_lv_nmos w=4.8u l=0.13u
xg_a_n_p vdd a_n vdd vdd sg13_lv_pmos w=3.6u l=0.13u
cw_a_n a_n 0 7.5f

.tran 20p 5n
.save v(addr) v(a) v(a_n)

* addr at 50 % to the later of a and a_n at 50 %
.meas tran t_addr_rise when v(addr)='vdd/2' rise=1
.meas tran t_a_rise when v(a)='vdd/2' rise=1
.meas tran t_a_n_fall when v(a_n)='vdd/2' fall=1
.meas tran t_addr_fall when v(addr)='vdd/2' fall=1
.meas tran t_a_fall when v(a)='vdd/2' fall=1
.meas tran t_a_n_rise when v(a_n)='vdd/2' rise=1
.meas tran rise_ps param='(max(t_a_rise, t_a_n_fall) - t_addr_rise)*1e12'
.meas tran fall_ps param='(max(t_a_fall, t_a_n_rise) - t_addr_fall)*1e12'
.meas tran delay_ps param='max(rise_ps, fall_ps)'

.end
