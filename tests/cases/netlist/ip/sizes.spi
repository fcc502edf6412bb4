* sizes for the netlist reader tests
.param drv_wn=1.250u drv_wp=1.875u
