* run at tt, 1.2 V, 25 C
sram16x16 short function bench
* wrong bits
* write-through word 0
.meas tran f0_0 find v(bit_out0) at=11.900n
.meas tran f0_1 find v(bit_out1) at=11.900n
.meas tran e0 param='(f0_0 > 0.2*vdd)+(f0_1 > 0.2*vdd)'
* word 15 after write 0
.meas tran f1_0 find v(bit_out0) at=16.900n
.meas tran f1_1 find v(bit_out1) at=16.900n
.meas tran e1 param='(f1_0 < 0.8*vdd)+(f1_1 > 0.2*vdd)'
* read word 5
.meas tran f2_0 find v(bit_out0) at=63.900n
.meas tran f2_1 find v(bit_out1) at=63.900n
.meas tran e2 param='(f2_0 < 0.8*vdd)+(f2_1 < 0.8*vdd)'
.meas tran s0 param='e0'
.end
