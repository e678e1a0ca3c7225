etaprint standby: the whole IP with the ID domain dark

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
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
* rst_n is pulsed at power-up so that the request latch starts cleared
VRST_N rst_n_src 0 pwl(0 0 1u 0 1.0002u {vdd})
RRST_N rst_n_src rst_n 2k
VENABLE enable_src 0 0
RENABLE enable_src enable 2k
VCLK clk_src 0 0
RCLK clk_src clk 500
* the host's own gates sit on a supply of their own
VHOST host_vdd 0 {vdd}
XHOST_id_word0 host_id_word0 id_word0 host_vdd 0 sg13g2_buf_1
XHOST_id_word1 host_id_word1 id_word1 host_vdd 0 sg13g2_buf_1
XHOST_id_word2 host_id_word2 id_word2 host_vdd 0 sg13g2_buf_1
XHOST_id_word3 host_id_word3 id_word3 host_vdd 0 sg13g2_buf_1
XHOST_id_word4 host_id_word4 id_word4 host_vdd 0 sg13g2_buf_1
XHOST_id_word5 host_id_word5 id_word5 host_vdd 0 sg13g2_buf_1
XHOST_id_word6 host_id_word6 id_word6 host_vdd 0 sg13g2_buf_1
XHOST_id_word7 host_id_word7 id_word7 host_vdd 0 sg13g2_buf_1
XHOST_id_word8 host_id_word8 id_word8 host_vdd 0 sg13g2_buf_1
XHOST_id_word9 host_id_word9 id_word9 host_vdd 0 sg13g2_buf_1
XHOST_id_word10 host_id_word10 id_word10 host_vdd 0 sg13g2_buf_1
XHOST_id_word11 host_id_word11 id_word11 host_vdd 0 sg13g2_buf_1
XHOST_id_word12 host_id_word12 id_word12 host_vdd 0 sg13g2_buf_1
XHOST_id_word13 host_id_word13 id_word13 host_vdd 0 sg13g2_buf_1
XHOST_id_word14 host_id_word14 id_word14 host_vdd 0 sg13g2_buf_1
XHOST_id_word15 host_id_word15 id_word15 host_vdd 0 sg13g2_buf_1
XHOST_id_mask0 host_id_mask0 id_mask0 host_vdd 0 sg13g2_buf_1
XHOST_id_mask1 host_id_mask1 id_mask1 host_vdd 0 sg13g2_buf_1
XHOST_id_mask2 host_id_mask2 id_mask2 host_vdd 0 sg13g2_buf_1
XHOST_id_mask3 host_id_mask3 id_mask3 host_vdd 0 sg13g2_buf_1
XHOST_id_mask4 host_id_mask4 id_mask4 host_vdd 0 sg13g2_buf_1
XHOST_id_mask5 host_id_mask5 id_mask5 host_vdd 0 sg13g2_buf_1
XHOST_id_mask6 host_id_mask6 id_mask6 host_vdd 0 sg13g2_buf_1
XHOST_id_mask7 host_id_mask7 id_mask7 host_vdd 0 sg13g2_buf_1
XHOST_id_mask8 host_id_mask8 id_mask8 host_vdd 0 sg13g2_buf_1
XHOST_id_mask9 host_id_mask9 id_mask9 host_vdd 0 sg13g2_buf_1
XHOST_id_mask10 host_id_mask10 id_mask10 host_vdd 0 sg13g2_buf_1
XHOST_id_mask11 host_id_mask11 id_mask11 host_vdd 0 sg13g2_buf_1
XHOST_id_mask12 host_id_mask12 id_mask12 host_vdd 0 sg13g2_buf_1
XHOST_id_mask13 host_id_mask13 id_mask13 host_vdd 0 sg13g2_buf_1
XHOST_id_mask14 host_id_mask14 id_mask14 host_vdd 0 sg13g2_buf_1
XHOST_id_mask15 host_id_mask15 id_mask15 host_vdd 0 sg13g2_buf_1
XHOST_id_row0 host_id_row0 id_row0 host_vdd 0 sg13g2_buf_1
XHOST_id_row1 host_id_row1 id_row1 host_vdd 0 sg13g2_buf_1
XHOST_id_row2 host_id_row2 id_row2 host_vdd 0 sg13g2_buf_1
XHOST_id_valid host_id_valid id_valid host_vdd 0 sg13g2_buf_1
XHOST_busy host_busy busy host_vdd 0 sg13g2_buf_1

* controller pins: the controller is dark, so every output is low
VLOW low 0 0
RCTL_HOLD low ctl_hold 1k
RCTL_DONE low ctl_done 1k
RCTL_CELL_RST low ctl_cell_rst 1k
RCTL_ROW_SEL0 low ctl_row_sel0 1k
RCTL_ROW_SEL1 low ctl_row_sel1 1k
RCTL_ROW_SEL2 low ctl_row_sel2 1k
RCTL_ROW_SEL3 low ctl_row_sel3 1k
RCTL_ROW_SEL4 low ctl_row_sel4 1k
RCTL_ROW_SEL5 low ctl_row_sel5 1k
RCTL_ROW_SEL6 low ctl_row_sel6 1k
RCTL_ROW_SEL7 low ctl_row_sel7 1k
RCTL_PRE_N low ctl_pre_n 1k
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

* The run starts from power-up with the domain dark (uic). An operating point of the dark domain
* does not converge, and a transient one would leave the latches wherever it stopped.
.ic v(xip.vddi)=0 v(xip.hdr_gate)={vdd}

.control
save vdd#branch xip.vddi xip.hdr_gate xip.ready
* internal steps of at most 100 ns once the edges have passed
tran 10n 20u 0 100n uic
meas tran supply_charge integ vdd#branch from=10u to=20u
let supply_na = -supply_charge / 10e-6 * 1e9
meas tran vddi_dark_v max v(xip.vddi) from=10u to=20u
print supply_na
.endc
.end
