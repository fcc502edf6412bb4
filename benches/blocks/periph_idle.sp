periph idle current: each block in its idle state on its own supply

* The run folder must hold corner.spi with the .lib line, .temp and .param vdd,
* and the kit's .spiceinit.
.include corner.spi
.include sg13g2_stdcell.spice
.include ../../ip/sizes.spi
.include ../../ip/addr_buf.spi
.include ../../ip/strobe_rd.spi
.include ../../ip/strobe_wr.spi
.include ../../ip/rowdec.spi
.include ../../ip/write_drv.spi
.options method=gear reltol=1e-4

* supplies, one per block under test
vvss vss 0 0
vinputs vdd_in 0 {vdd}
vaddr_lo vdd_addr_lo 0 {vdd}
vaddr_hi vdd_addr_hi 0 {vdd}
vrow_off vdd_row_off 0 {vdd}
vrow_on vdd_row_on 0 {vdd}
vstrobe_rd vdd_strobe_rd 0 {vdd}
vstrobe_wr vdd_strobe_wr 0 {vdd}
vdata_lo vdd_data_lo 0 {vdd}
vdata_hi vdd_data_hi 0 {vdd}

* input levels through the kit buffer
vlo lo_src 0 0
vhi hi_src 0 {vdd}
xbuf_lo lo lo_src vdd_in vss sg13g2_buf_2
xbuf_hi hi hi_src vdd_in vss sg13g2_buf_2

* address buffers at both levels
xab_lo lo a_lo a_n_lo vdd_addr_lo vss addr_buf
xab_hi hi a_hi a_n_hi vdd_addr_hi vss addr_buf

* one deselected and one selected row, rd and wr low
xrow_off lo hi hi hi lo lo hi wwl_off rwl_off rwl_b_off vdd_row_off vss rowdec
xrow_on hi hi hi hi lo lo hi wwl_on rwl_on rwl_b_on vdd_row_on vss rowdec

* strobe buffers with their strobes low
xsrd lo rd_i rd_n vdd_strobe_rd vss strobe_rd
xswr lo wr_i vdd_strobe_wr vss strobe_wr

* write drivers at both data levels
xwd_lo lo wbl_lo wbl_b_lo vdd_data_lo vss write_drv
xwd_hi hi wbl_hi wbl_b_hi vdd_data_hi vss write_drv

.tran 1n 40n
.save i(vaddr_lo) i(vaddr_hi) i(vrow_off) i(vrow_on) i(vstrobe_rd) i(vstrobe_wr) i(vdata_lo) i(vdata_hi)

* average each supply over the settled second half
.meas tran addr_lo avg i(vaddr_lo) from=20n to=40n
.meas tran addr_hi avg i(vaddr_hi) from=20n to=40n
.meas tran row_off avg i(vrow_off) from=20n to=40n
.meas tran row_on avg i(vrow_on) from=20n to=40n
.meas tran strobe_rd avg i(vstrobe_rd) from=20n to=40n
.meas tran strobe_wr avg i(vstrobe_wr) from=20n to=40n
.meas tran data_lo avg i(vdata_lo) from=20n to=40n
.meas tran data_hi avg i(vdata_hi) from=20n to=40n

* convert to nA
.meas tran addr_buf_lo_na param='-addr_lo*1e9'
.meas tran addr_buf_hi_na param='-addr_hi*1e9'
.meas tran rowdec_off_na param='-row_off*1e9'
.meas tran rowdec_on_na param='-row_on*1e9'
.meas tran strobe_rd_na param='-strobe_rd*1e9'
.meas tran strobe_wr_na param='-strobe_wr*1e9'
.meas tran write_drv_lo_na param='-data_lo*1e9'
.meas tran write_drv_hi_na param='-data_hi*1e9'

* sum the macro periphery: four address bits and sixteen data bits split between levels
.meas tran periphery_na param='2*(addr_buf_lo_na+addr_buf_hi_na)+15*rowdec_off_na+rowdec_on_na+strobe_rd_na+strobe_wr_na+8*(write_drv_lo_na+write_drv_hi_na)'

.end
