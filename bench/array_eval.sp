etaprint array evaluation: one release of the array from the end of a reset

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/id_cell.spice
.include ../spice/reset_driver.spice
.include ../spice/row_driver.spice
.include ../spice/column_buffer.spice
.include ../spice/power_header.spice
.include ../spice/power_control.spice
.include ../spice/output_clamp.spice
.include ../spice/controller_load.spice
.include $ROOT/spice/id_array.spice
.include $ROOT/spice/etaprint_analog.spice
.param vdd=1.2

* The operating point is solved in the state that the end of a reset leaves: domain lit, cells held
* in reset, every row line high and the bit lines cleared. The header loop has a dark solution too,
* and source stepping finds that one, so the header gate and the domain are held lit while the
* operating point is solved (.ic without uic) and let go at the start of the transient. A failed
* solve falls back to a transient operating point, and the post script refuses such a run.
.ic v(xip.hdr_gate)=0 v(xip.vddi)={vdd}

XIP
+ vdd 0 clk rst_n enable id_word0 id_word1 id_word2 id_word3 id_word4
+ id_word5 id_word6 id_word7 id_word8 id_word9 id_word10 id_word11 id_word12 id_word13 id_word14
+ id_word15 id_mask0 id_mask1 id_mask2 id_mask3 id_mask4 id_mask5 id_mask6 id_mask7 id_mask8
+ id_mask9 id_mask10 id_mask11 id_mask12 id_mask13 id_mask14 id_mask15 id_row0 id_row1 id_row2
+ id_valid busy
+ ctl_clk ctl_rst_n ctl_ready ctl_col0 ctl_col1 ctl_col2 ctl_col3 ctl_col4 ctl_col5 ctl_col6
+ ctl_col7 ctl_col8 ctl_col9 ctl_col10 ctl_col11 ctl_col12 ctl_col13 ctl_col14 ctl_col15
+ ctl_hold ctl_done ctl_cell_rst ctl_row_sel0 ctl_row_sel1 ctl_row_sel2 ctl_row_sel3 ctl_row_sel4 ctl_row_sel5 ctl_row_sel6
+ ctl_row_sel7 ctl_pre_n ctl_word0 ctl_word1 ctl_word2 ctl_word3 ctl_word4 ctl_word5 ctl_word6 ctl_word7
+ ctl_word8 ctl_word9 ctl_word10 ctl_word11 ctl_word12 ctl_word13 ctl_word14 ctl_word15 ctl_mask0 ctl_mask1
+ ctl_mask2 ctl_mask3 ctl_mask4 ctl_mask5 ctl_mask6 ctl_mask7 ctl_mask8 ctl_mask9 ctl_mask10 ctl_mask11
+ ctl_mask12 ctl_mask13 ctl_mask14 ctl_mask15 ctl_row0 ctl_row1 ctl_row2 ctl_valid ctl_busy
+ etaprint_analog

* host
VDD vdd 0 {vdd}
VRST_N rst_n_src 0 {vdd}
RRST_N rst_n_src rst_n 2k
VENABLE enable_src 0 0
RENABLE enable_src enable 2k
* The clock falls at 5 ns and rises at 30 ns, so the controller's load draws its charge at the
* release edge as it does in a start-up.
VCLK clk_src 0 pulse({vdd} 0 5n 200p 200p 24.8n 50n)
RCLK clk_src clk 500

* controller pins
* Hold keeps the header on. The rows drop on the falling edge at 5 ns, and the cells are released on
* the rising edge at 30 ns, one d_cosim delay (200 ps) after it, as at the end of the controller's
* reset cycle. The precharge follows on the next falling edge.
VHOLD hold_src 0 {vdd}
RCTL_HOLD hold_src ctl_hold 1k
VCELL_RST cell_rst_src 0 pwl(0 {vdd} 30.3n {vdd} 30.38n 0)
RCELL_RST cell_rst_src ctl_cell_rst 1k
VPRE_N pre_n_src 0 pwl(0 {vdd} 55.3n {vdd} 55.38n 0)
RCTL_PRE_N pre_n_src ctl_pre_n 1k
VROWS rows_src 0 pwl(0 {vdd} 5.3n {vdd} 5.38n 0)
RROW_SEL0 rows_src ctl_row_sel0 1k
RROW_SEL1 rows_src ctl_row_sel1 1k
RROW_SEL2 rows_src ctl_row_sel2 1k
RROW_SEL3 rows_src ctl_row_sel3 1k
RROW_SEL4 rows_src ctl_row_sel4 1k
RROW_SEL5 rows_src ctl_row_sel5 1k
RROW_SEL6 rows_src ctl_row_sel6 1k
RROW_SEL7 rows_src ctl_row_sel7 1k
VLOW low 0 0
RCTL_DONE low ctl_done 1k
RCTL_WORD0 low ctl_word0 1k
RCTL_WORD1 low ctl_word1 1k
RCTL_WORD2 low ctl_word2 1k
RCTL_WORD3 low ctl_word3 1k
RCTL_WORD4 low ctl_word4 1k
RCTL_WORD5 low ctl_word5 1k
RCTL_WORD6 low ctl_word6 1k
RCTL_WORD7 low ctl_word7 1k
RCTL_WORD8 low ctl_word8 1k
RCTL_WORD9 low ctl_word9 1k
RCTL_WORD10 low ctl_word10 1k
RCTL_WORD11 low ctl_word11 1k
RCTL_WORD12 low ctl_word12 1k
RCTL_WORD13 low ctl_word13 1k
RCTL_WORD14 low ctl_word14 1k
RCTL_WORD15 low ctl_word15 1k
RCTL_MASK0 low ctl_mask0 1k
RCTL_MASK1 low ctl_mask1 1k
RCTL_MASK2 low ctl_mask2 1k
RCTL_MASK3 low ctl_mask3 1k
RCTL_MASK4 low ctl_mask4 1k
RCTL_MASK5 low ctl_mask5 1k
RCTL_MASK6 low ctl_mask6 1k
RCTL_MASK7 low ctl_mask7 1k
RCTL_MASK8 low ctl_mask8 1k
RCTL_MASK9 low ctl_mask9 1k
RCTL_MASK10 low ctl_mask10 1k
RCTL_MASK11 low ctl_mask11 1k
RCTL_MASK12 low ctl_mask12 1k
RCTL_MASK13 low ctl_mask13 1k
RCTL_MASK14 low ctl_mask14 1k
RCTL_MASK15 low ctl_mask15 1k
RCTL_ROW0 low ctl_row0 1k
RCTL_ROW1 low ctl_row1 1k
RCTL_ROW2 low ctl_row2 1k
RCTL_VALID low ctl_valid 1k
RCTL_BUSY low ctl_busy 1k

* host inputs on every output
XHOST_id_word0 host_id_word0 id_word0 vdd 0 sg13g2_buf_1
XHOST_id_word1 host_id_word1 id_word1 vdd 0 sg13g2_buf_1
XHOST_id_word2 host_id_word2 id_word2 vdd 0 sg13g2_buf_1
XHOST_id_word3 host_id_word3 id_word3 vdd 0 sg13g2_buf_1
XHOST_id_word4 host_id_word4 id_word4 vdd 0 sg13g2_buf_1
XHOST_id_word5 host_id_word5 id_word5 vdd 0 sg13g2_buf_1
XHOST_id_word6 host_id_word6 id_word6 vdd 0 sg13g2_buf_1
XHOST_id_word7 host_id_word7 id_word7 vdd 0 sg13g2_buf_1
XHOST_id_word8 host_id_word8 id_word8 vdd 0 sg13g2_buf_1
XHOST_id_word9 host_id_word9 id_word9 vdd 0 sg13g2_buf_1
XHOST_id_word10 host_id_word10 id_word10 vdd 0 sg13g2_buf_1
XHOST_id_word11 host_id_word11 id_word11 vdd 0 sg13g2_buf_1
XHOST_id_word12 host_id_word12 id_word12 vdd 0 sg13g2_buf_1
XHOST_id_word13 host_id_word13 id_word13 vdd 0 sg13g2_buf_1
XHOST_id_word14 host_id_word14 id_word14 vdd 0 sg13g2_buf_1
XHOST_id_word15 host_id_word15 id_word15 vdd 0 sg13g2_buf_1
XHOST_id_mask0 host_id_mask0 id_mask0 vdd 0 sg13g2_buf_1
XHOST_id_mask1 host_id_mask1 id_mask1 vdd 0 sg13g2_buf_1
XHOST_id_mask2 host_id_mask2 id_mask2 vdd 0 sg13g2_buf_1
XHOST_id_mask3 host_id_mask3 id_mask3 vdd 0 sg13g2_buf_1
XHOST_id_mask4 host_id_mask4 id_mask4 vdd 0 sg13g2_buf_1
XHOST_id_mask5 host_id_mask5 id_mask5 vdd 0 sg13g2_buf_1
XHOST_id_mask6 host_id_mask6 id_mask6 vdd 0 sg13g2_buf_1
XHOST_id_mask7 host_id_mask7 id_mask7 vdd 0 sg13g2_buf_1
XHOST_id_mask8 host_id_mask8 id_mask8 vdd 0 sg13g2_buf_1
XHOST_id_mask9 host_id_mask9 id_mask9 vdd 0 sg13g2_buf_1
XHOST_id_mask10 host_id_mask10 id_mask10 vdd 0 sg13g2_buf_1
XHOST_id_mask11 host_id_mask11 id_mask11 vdd 0 sg13g2_buf_1
XHOST_id_mask12 host_id_mask12 id_mask12 vdd 0 sg13g2_buf_1
XHOST_id_mask13 host_id_mask13 id_mask13 vdd 0 sg13g2_buf_1
XHOST_id_mask14 host_id_mask14 id_mask14 vdd 0 sg13g2_buf_1
XHOST_id_mask15 host_id_mask15 id_mask15 vdd 0 sg13g2_buf_1
XHOST_id_row0 host_id_row0 id_row0 vdd 0 sg13g2_buf_1
XHOST_id_row1 host_id_row1 id_row1 vdd 0 sg13g2_buf_1
XHOST_id_row2 host_id_row2 id_row2 vdd 0 sg13g2_buf_1
XHOST_id_valid host_id_valid id_valid vdd 0 sg13g2_buf_1
XHOST_busy host_busy busy vdd 0 sg13g2_buf_1

.control
save vdd xip.rst xip.vddi
save xip.xarray.xr0c0_q xip.xarray.xr0c1_q xip.xarray.xr0c2_q xip.xarray.xr0c3_q xip.xarray.xr0c4_q xip.xarray.xr0c5_q xip.xarray.xr0c6_q xip.xarray.xr0c7_q xip.xarray.xr0c8_q xip.xarray.xr0c9_q xip.xarray.xr0c10_q xip.xarray.xr0c11_q xip.xarray.xr0c12_q xip.xarray.xr0c13_q xip.xarray.xr0c14_q xip.xarray.xr0c15_q
+ xip.xarray.xr0c0_qb xip.xarray.xr0c1_qb xip.xarray.xr0c2_qb xip.xarray.xr0c3_qb xip.xarray.xr0c4_qb xip.xarray.xr0c5_qb xip.xarray.xr0c6_qb xip.xarray.xr0c7_qb xip.xarray.xr0c8_qb xip.xarray.xr0c9_qb xip.xarray.xr0c10_qb xip.xarray.xr0c11_qb xip.xarray.xr0c12_qb xip.xarray.xr0c13_qb xip.xarray.xr0c14_qb xip.xarray.xr0c15_qb
+ xip.xarray.xr1c0_q xip.xarray.xr1c1_q xip.xarray.xr1c2_q xip.xarray.xr1c3_q xip.xarray.xr1c4_q xip.xarray.xr1c5_q xip.xarray.xr1c6_q xip.xarray.xr1c7_q xip.xarray.xr1c8_q xip.xarray.xr1c9_q xip.xarray.xr1c10_q xip.xarray.xr1c11_q xip.xarray.xr1c12_q xip.xarray.xr1c13_q xip.xarray.xr1c14_q xip.xarray.xr1c15_q
+ xip.xarray.xr1c0_qb xip.xarray.xr1c1_qb xip.xarray.xr1c2_qb xip.xarray.xr1c3_qb xip.xarray.xr1c4_qb xip.xarray.xr1c5_qb xip.xarray.xr1c6_qb xip.xarray.xr1c7_qb xip.xarray.xr1c8_qb xip.xarray.xr1c9_qb xip.xarray.xr1c10_qb xip.xarray.xr1c11_qb xip.xarray.xr1c12_qb xip.xarray.xr1c13_qb xip.xarray.xr1c14_qb xip.xarray.xr1c15_qb
+ xip.xarray.xr2c0_q xip.xarray.xr2c1_q xip.xarray.xr2c2_q xip.xarray.xr2c3_q xip.xarray.xr2c4_q xip.xarray.xr2c5_q xip.xarray.xr2c6_q xip.xarray.xr2c7_q xip.xarray.xr2c8_q xip.xarray.xr2c9_q xip.xarray.xr2c10_q xip.xarray.xr2c11_q xip.xarray.xr2c12_q xip.xarray.xr2c13_q xip.xarray.xr2c14_q xip.xarray.xr2c15_q
+ xip.xarray.xr2c0_qb xip.xarray.xr2c1_qb xip.xarray.xr2c2_qb xip.xarray.xr2c3_qb xip.xarray.xr2c4_qb xip.xarray.xr2c5_qb xip.xarray.xr2c6_qb xip.xarray.xr2c7_qb xip.xarray.xr2c8_qb xip.xarray.xr2c9_qb xip.xarray.xr2c10_qb xip.xarray.xr2c11_qb xip.xarray.xr2c12_qb xip.xarray.xr2c13_qb xip.xarray.xr2c14_qb xip.xarray.xr2c15_qb
+ xip.xarray.xr3c0_q xip.xarray.xr3c1_q xip.xarray.xr3c2_q xip.xarray.xr3c3_q xip.xarray.xr3c4_q xip.xarray.xr3c5_q xip.xarray.xr3c6_q xip.xarray.xr3c7_q xip.xarray.xr3c8_q xip.xarray.xr3c9_q xip.xarray.xr3c10_q xip.xarray.xr3c11_q xip.xarray.xr3c12_q xip.xarray.xr3c13_q xip.xarray.xr3c14_q xip.xarray.xr3c15_q
+ xip.xarray.xr3c0_qb xip.xarray.xr3c1_qb xip.xarray.xr3c2_qb xip.xarray.xr3c3_qb xip.xarray.xr3c4_qb xip.xarray.xr3c5_qb xip.xarray.xr3c6_qb xip.xarray.xr3c7_qb xip.xarray.xr3c8_qb xip.xarray.xr3c9_qb xip.xarray.xr3c10_qb xip.xarray.xr3c11_qb xip.xarray.xr3c12_qb xip.xarray.xr3c13_qb xip.xarray.xr3c14_qb xip.xarray.xr3c15_qb
+ xip.xarray.xr4c0_q xip.xarray.xr4c1_q xip.xarray.xr4c2_q xip.xarray.xr4c3_q xip.xarray.xr4c4_q xip.xarray.xr4c5_q xip.xarray.xr4c6_q xip.xarray.xr4c7_q xip.xarray.xr4c8_q xip.xarray.xr4c9_q xip.xarray.xr4c10_q xip.xarray.xr4c11_q xip.xarray.xr4c12_q xip.xarray.xr4c13_q xip.xarray.xr4c14_q xip.xarray.xr4c15_q
+ xip.xarray.xr4c0_qb xip.xarray.xr4c1_qb xip.xarray.xr4c2_qb xip.xarray.xr4c3_qb xip.xarray.xr4c4_qb xip.xarray.xr4c5_qb xip.xarray.xr4c6_qb xip.xarray.xr4c7_qb xip.xarray.xr4c8_qb xip.xarray.xr4c9_qb xip.xarray.xr4c10_qb xip.xarray.xr4c11_qb xip.xarray.xr4c12_qb xip.xarray.xr4c13_qb xip.xarray.xr4c14_qb xip.xarray.xr4c15_qb
+ xip.xarray.xr5c0_q xip.xarray.xr5c1_q xip.xarray.xr5c2_q xip.xarray.xr5c3_q xip.xarray.xr5c4_q xip.xarray.xr5c5_q xip.xarray.xr5c6_q xip.xarray.xr5c7_q xip.xarray.xr5c8_q xip.xarray.xr5c9_q xip.xarray.xr5c10_q xip.xarray.xr5c11_q xip.xarray.xr5c12_q xip.xarray.xr5c13_q xip.xarray.xr5c14_q xip.xarray.xr5c15_q
+ xip.xarray.xr5c0_qb xip.xarray.xr5c1_qb xip.xarray.xr5c2_qb xip.xarray.xr5c3_qb xip.xarray.xr5c4_qb xip.xarray.xr5c5_qb xip.xarray.xr5c6_qb xip.xarray.xr5c7_qb xip.xarray.xr5c8_qb xip.xarray.xr5c9_qb xip.xarray.xr5c10_qb xip.xarray.xr5c11_qb xip.xarray.xr5c12_qb xip.xarray.xr5c13_qb xip.xarray.xr5c14_qb xip.xarray.xr5c15_qb
+ xip.xarray.xr6c0_q xip.xarray.xr6c1_q xip.xarray.xr6c2_q xip.xarray.xr6c3_q xip.xarray.xr6c4_q xip.xarray.xr6c5_q xip.xarray.xr6c6_q xip.xarray.xr6c7_q xip.xarray.xr6c8_q xip.xarray.xr6c9_q xip.xarray.xr6c10_q xip.xarray.xr6c11_q xip.xarray.xr6c12_q xip.xarray.xr6c13_q xip.xarray.xr6c14_q xip.xarray.xr6c15_q
+ xip.xarray.xr6c0_qb xip.xarray.xr6c1_qb xip.xarray.xr6c2_qb xip.xarray.xr6c3_qb xip.xarray.xr6c4_qb xip.xarray.xr6c5_qb xip.xarray.xr6c6_qb xip.xarray.xr6c7_qb xip.xarray.xr6c8_qb xip.xarray.xr6c9_qb xip.xarray.xr6c10_qb xip.xarray.xr6c11_qb xip.xarray.xr6c12_qb xip.xarray.xr6c13_qb xip.xarray.xr6c14_qb xip.xarray.xr6c15_qb
+ xip.xarray.xr7c0_q xip.xarray.xr7c1_q xip.xarray.xr7c2_q xip.xarray.xr7c3_q xip.xarray.xr7c4_q xip.xarray.xr7c5_q xip.xarray.xr7c6_q xip.xarray.xr7c7_q xip.xarray.xr7c8_q xip.xarray.xr7c9_q xip.xarray.xr7c10_q xip.xarray.xr7c11_q xip.xarray.xr7c12_q xip.xarray.xr7c13_q xip.xarray.xr7c14_q xip.xarray.xr7c15_q
+ xip.xarray.xr7c0_qb xip.xarray.xr7c1_qb xip.xarray.xr7c2_qb xip.xarray.xr7c3_qb xip.xarray.xr7c4_qb xip.xarray.xr7c5_qb xip.xarray.xr7c6_qb xip.xarray.xr7c7_qb xip.xarray.xr7c8_qb xip.xarray.xr7c9_qb xip.xarray.xr7c10_qb xip.xarray.xr7c11_qb xip.xarray.xr7c12_qb xip.xarray.xr7c13_qb xip.xarray.xr7c14_qb xip.xarray.xr7c15_qb
* output on a 20 ps grid, internal steps of at most 1 ns
tran 20p 45n 0 1n

let half = v(vdd)[0] / 2
meas tran vddi_at_release_v find v(xip.vddi) when v(xip.rst)=$&half fall=1
meas tran t_release when v(xip.rst)=$&half fall=1
meas tran vddi_min_v min v(xip.vddi) from=$&t_release to=45n
let vddi_droop_pct = 100 * (v(vdd)[0] - vddi_min_v) / v(vdd)[0]
echo "vddi_droop_pct = $&vddi_droop_pct"
linearize
set wr_singlescale
set wr_vecnames
wrdata array.txt v(xip.rst) v(xip.vddi)
+ v(xip.xarray.xr0c0_q) v(xip.xarray.xr0c1_q) v(xip.xarray.xr0c2_q) v(xip.xarray.xr0c3_q) v(xip.xarray.xr0c4_q) v(xip.xarray.xr0c5_q) v(xip.xarray.xr0c6_q) v(xip.xarray.xr0c7_q) v(xip.xarray.xr0c8_q) v(xip.xarray.xr0c9_q) v(xip.xarray.xr0c10_q) v(xip.xarray.xr0c11_q) v(xip.xarray.xr0c12_q) v(xip.xarray.xr0c13_q) v(xip.xarray.xr0c14_q) v(xip.xarray.xr0c15_q)
+ v(xip.xarray.xr0c0_qb) v(xip.xarray.xr0c1_qb) v(xip.xarray.xr0c2_qb) v(xip.xarray.xr0c3_qb) v(xip.xarray.xr0c4_qb) v(xip.xarray.xr0c5_qb) v(xip.xarray.xr0c6_qb) v(xip.xarray.xr0c7_qb) v(xip.xarray.xr0c8_qb) v(xip.xarray.xr0c9_qb) v(xip.xarray.xr0c10_qb) v(xip.xarray.xr0c11_qb) v(xip.xarray.xr0c12_qb) v(xip.xarray.xr0c13_qb) v(xip.xarray.xr0c14_qb) v(xip.xarray.xr0c15_qb)
+ v(xip.xarray.xr1c0_q) v(xip.xarray.xr1c1_q) v(xip.xarray.xr1c2_q) v(xip.xarray.xr1c3_q) v(xip.xarray.xr1c4_q) v(xip.xarray.xr1c5_q) v(xip.xarray.xr1c6_q) v(xip.xarray.xr1c7_q) v(xip.xarray.xr1c8_q) v(xip.xarray.xr1c9_q) v(xip.xarray.xr1c10_q) v(xip.xarray.xr1c11_q) v(xip.xarray.xr1c12_q) v(xip.xarray.xr1c13_q) v(xip.xarray.xr1c14_q) v(xip.xarray.xr1c15_q)
+ v(xip.xarray.xr1c0_qb) v(xip.xarray.xr1c1_qb) v(xip.xarray.xr1c2_qb) v(xip.xarray.xr1c3_qb) v(xip.xarray.xr1c4_qb) v(xip.xarray.xr1c5_qb) v(xip.xarray.xr1c6_qb) v(xip.xarray.xr1c7_qb) v(xip.xarray.xr1c8_qb) v(xip.xarray.xr1c9_qb) v(xip.xarray.xr1c10_qb) v(xip.xarray.xr1c11_qb) v(xip.xarray.xr1c12_qb) v(xip.xarray.xr1c13_qb) v(xip.xarray.xr1c14_qb) v(xip.xarray.xr1c15_qb)
+ v(xip.xarray.xr2c0_q) v(xip.xarray.xr2c1_q) v(xip.xarray.xr2c2_q) v(xip.xarray.xr2c3_q) v(xip.xarray.xr2c4_q) v(xip.xarray.xr2c5_q) v(xip.xarray.xr2c6_q) v(xip.xarray.xr2c7_q) v(xip.xarray.xr2c8_q) v(xip.xarray.xr2c9_q) v(xip.xarray.xr2c10_q) v(xip.xarray.xr2c11_q) v(xip.xarray.xr2c12_q) v(xip.xarray.xr2c13_q) v(xip.xarray.xr2c14_q) v(xip.xarray.xr2c15_q)
+ v(xip.xarray.xr2c0_qb) v(xip.xarray.xr2c1_qb) v(xip.xarray.xr2c2_qb) v(xip.xarray.xr2c3_qb) v(xip.xarray.xr2c4_qb) v(xip.xarray.xr2c5_qb) v(xip.xarray.xr2c6_qb) v(xip.xarray.xr2c7_qb) v(xip.xarray.xr2c8_qb) v(xip.xarray.xr2c9_qb) v(xip.xarray.xr2c10_qb) v(xip.xarray.xr2c11_qb) v(xip.xarray.xr2c12_qb) v(xip.xarray.xr2c13_qb) v(xip.xarray.xr2c14_qb) v(xip.xarray.xr2c15_qb)
+ v(xip.xarray.xr3c0_q) v(xip.xarray.xr3c1_q) v(xip.xarray.xr3c2_q) v(xip.xarray.xr3c3_q) v(xip.xarray.xr3c4_q) v(xip.xarray.xr3c5_q) v(xip.xarray.xr3c6_q) v(xip.xarray.xr3c7_q) v(xip.xarray.xr3c8_q) v(xip.xarray.xr3c9_q) v(xip.xarray.xr3c10_q) v(xip.xarray.xr3c11_q) v(xip.xarray.xr3c12_q) v(xip.xarray.xr3c13_q) v(xip.xarray.xr3c14_q) v(xip.xarray.xr3c15_q)
+ v(xip.xarray.xr3c0_qb) v(xip.xarray.xr3c1_qb) v(xip.xarray.xr3c2_qb) v(xip.xarray.xr3c3_qb) v(xip.xarray.xr3c4_qb) v(xip.xarray.xr3c5_qb) v(xip.xarray.xr3c6_qb) v(xip.xarray.xr3c7_qb) v(xip.xarray.xr3c8_qb) v(xip.xarray.xr3c9_qb) v(xip.xarray.xr3c10_qb) v(xip.xarray.xr3c11_qb) v(xip.xarray.xr3c12_qb) v(xip.xarray.xr3c13_qb) v(xip.xarray.xr3c14_qb) v(xip.xarray.xr3c15_qb)
+ v(xip.xarray.xr4c0_q) v(xip.xarray.xr4c1_q) v(xip.xarray.xr4c2_q) v(xip.xarray.xr4c3_q) v(xip.xarray.xr4c4_q) v(xip.xarray.xr4c5_q) v(xip.xarray.xr4c6_q) v(xip.xarray.xr4c7_q) v(xip.xarray.xr4c8_q) v(xip.xarray.xr4c9_q) v(xip.xarray.xr4c10_q) v(xip.xarray.xr4c11_q) v(xip.xarray.xr4c12_q) v(xip.xarray.xr4c13_q) v(xip.xarray.xr4c14_q) v(xip.xarray.xr4c15_q)
+ v(xip.xarray.xr4c0_qb) v(xip.xarray.xr4c1_qb) v(xip.xarray.xr4c2_qb) v(xip.xarray.xr4c3_qb) v(xip.xarray.xr4c4_qb) v(xip.xarray.xr4c5_qb) v(xip.xarray.xr4c6_qb) v(xip.xarray.xr4c7_qb) v(xip.xarray.xr4c8_qb) v(xip.xarray.xr4c9_qb) v(xip.xarray.xr4c10_qb) v(xip.xarray.xr4c11_qb) v(xip.xarray.xr4c12_qb) v(xip.xarray.xr4c13_qb) v(xip.xarray.xr4c14_qb) v(xip.xarray.xr4c15_qb)
+ v(xip.xarray.xr5c0_q) v(xip.xarray.xr5c1_q) v(xip.xarray.xr5c2_q) v(xip.xarray.xr5c3_q) v(xip.xarray.xr5c4_q) v(xip.xarray.xr5c5_q) v(xip.xarray.xr5c6_q) v(xip.xarray.xr5c7_q) v(xip.xarray.xr5c8_q) v(xip.xarray.xr5c9_q) v(xip.xarray.xr5c10_q) v(xip.xarray.xr5c11_q) v(xip.xarray.xr5c12_q) v(xip.xarray.xr5c13_q) v(xip.xarray.xr5c14_q) v(xip.xarray.xr5c15_q)
+ v(xip.xarray.xr5c0_qb) v(xip.xarray.xr5c1_qb) v(xip.xarray.xr5c2_qb) v(xip.xarray.xr5c3_qb) v(xip.xarray.xr5c4_qb) v(xip.xarray.xr5c5_qb) v(xip.xarray.xr5c6_qb) v(xip.xarray.xr5c7_qb) v(xip.xarray.xr5c8_qb) v(xip.xarray.xr5c9_qb) v(xip.xarray.xr5c10_qb) v(xip.xarray.xr5c11_qb) v(xip.xarray.xr5c12_qb) v(xip.xarray.xr5c13_qb) v(xip.xarray.xr5c14_qb) v(xip.xarray.xr5c15_qb)
+ v(xip.xarray.xr6c0_q) v(xip.xarray.xr6c1_q) v(xip.xarray.xr6c2_q) v(xip.xarray.xr6c3_q) v(xip.xarray.xr6c4_q) v(xip.xarray.xr6c5_q) v(xip.xarray.xr6c6_q) v(xip.xarray.xr6c7_q) v(xip.xarray.xr6c8_q) v(xip.xarray.xr6c9_q) v(xip.xarray.xr6c10_q) v(xip.xarray.xr6c11_q) v(xip.xarray.xr6c12_q) v(xip.xarray.xr6c13_q) v(xip.xarray.xr6c14_q) v(xip.xarray.xr6c15_q)
+ v(xip.xarray.xr6c0_qb) v(xip.xarray.xr6c1_qb) v(xip.xarray.xr6c2_qb) v(xip.xarray.xr6c3_qb) v(xip.xarray.xr6c4_qb) v(xip.xarray.xr6c5_qb) v(xip.xarray.xr6c6_qb) v(xip.xarray.xr6c7_qb) v(xip.xarray.xr6c8_qb) v(xip.xarray.xr6c9_qb) v(xip.xarray.xr6c10_qb) v(xip.xarray.xr6c11_qb) v(xip.xarray.xr6c12_qb) v(xip.xarray.xr6c13_qb) v(xip.xarray.xr6c14_qb) v(xip.xarray.xr6c15_qb)
+ v(xip.xarray.xr7c0_q) v(xip.xarray.xr7c1_q) v(xip.xarray.xr7c2_q) v(xip.xarray.xr7c3_q) v(xip.xarray.xr7c4_q) v(xip.xarray.xr7c5_q) v(xip.xarray.xr7c6_q) v(xip.xarray.xr7c7_q) v(xip.xarray.xr7c8_q) v(xip.xarray.xr7c9_q) v(xip.xarray.xr7c10_q) v(xip.xarray.xr7c11_q) v(xip.xarray.xr7c12_q) v(xip.xarray.xr7c13_q) v(xip.xarray.xr7c14_q) v(xip.xarray.xr7c15_q)
+ v(xip.xarray.xr7c0_qb) v(xip.xarray.xr7c1_qb) v(xip.xarray.xr7c2_qb) v(xip.xarray.xr7c3_qb) v(xip.xarray.xr7c4_qb) v(xip.xarray.xr7c5_qb) v(xip.xarray.xr7c6_qb) v(xip.xarray.xr7c7_qb) v(xip.xarray.xr7c8_qb) v(xip.xarray.xr7c9_qb) v(xip.xarray.xr7c10_qb) v(xip.xarray.xr7c11_qb) v(xip.xarray.xr7c12_qb) v(xip.xarray.xr7c13_qb) v(xip.xarray.xr7c14_qb) v(xip.xarray.xr7c15_qb)
.endc
.end
