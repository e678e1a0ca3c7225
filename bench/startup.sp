etaprint start-up: whole circuit with the controller in d_cosim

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

* The run starts from power-up with the domain dark (uic). An operating point of the dark domain
* does not converge, and a transient one would leave the latches wherever it stopped.
.ic v(xip.vddi)=0 v(xip.hdr_gate)={vdd}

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
* the host's rst_n and enable come from logic with a few kilohms of output resistance
VRST_N rst_n_src 0 pwl(0 0 100n 0 100.2n {vdd})
RRST_N rst_n_src rst_n 2k
VENABLE enable_host 0 pwl(0 0 200n 0 200.2n {vdd})
RENABLE enable_src enable 2k

* restart
* With restart=1 the host drops enable at 2 us and raises it again at t_restart, 100 ns after done
* at tt, while VDDI still decays, and the run goes on through a second start-up of the same die.
* The source sits in series with VENABLE and draws no mismatch, so the die is the same.
.param restart=0
.param t_restart=5.55u
.csparam tstop={6.5u + restart * 5.6u}
VENABLE_RESTART enable_src enable_host pwl(0 0 2u 0 2.0002u {-vdd * restart} {t_restart} {-vdd * restart}
+ {t_restart + 0.2n} 0)
VCLK clk_src 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
RCLK clk_src clk 500
* host input on every output: a kit cell input (3 fF) and 20 fF of wire
CHOST_id_word0 id_word0 0 23f
CHOST_id_word1 id_word1 0 23f
CHOST_id_word2 id_word2 0 23f
CHOST_id_word3 id_word3 0 23f
CHOST_id_word4 id_word4 0 23f
CHOST_id_word5 id_word5 0 23f
CHOST_id_word6 id_word6 0 23f
CHOST_id_word7 id_word7 0 23f
CHOST_id_word8 id_word8 0 23f
CHOST_id_word9 id_word9 0 23f
CHOST_id_word10 id_word10 0 23f
CHOST_id_word11 id_word11 0 23f
CHOST_id_word12 id_word12 0 23f
CHOST_id_word13 id_word13 0 23f
CHOST_id_word14 id_word14 0 23f
CHOST_id_word15 id_word15 0 23f
CHOST_id_mask0 id_mask0 0 23f
CHOST_id_mask1 id_mask1 0 23f
CHOST_id_mask2 id_mask2 0 23f
CHOST_id_mask3 id_mask3 0 23f
CHOST_id_mask4 id_mask4 0 23f
CHOST_id_mask5 id_mask5 0 23f
CHOST_id_mask6 id_mask6 0 23f
CHOST_id_mask7 id_mask7 0 23f
CHOST_id_mask8 id_mask8 0 23f
CHOST_id_mask9 id_mask9 0 23f
CHOST_id_mask10 id_mask10 0 23f
CHOST_id_mask11 id_mask11 0 23f
CHOST_id_mask12 id_mask12 0 23f
CHOST_id_mask13 id_mask13 0 23f
CHOST_id_mask14 id_mask14 0 23f
CHOST_id_mask15 id_mask15 0 23f
CHOST_id_row0 id_row0 0 23f
CHOST_id_row1 id_row1 0 23f
CHOST_id_row2 id_row2 0 23f
CHOST_id_valid id_valid 0 23f
CHOST_busy busy 0 23f

* controller
* The bridges follow the supply. The input bridge has no unknown band, because Verilog takes
* 0 to x and x to 1 as two rising edges of the clock. The bridges' own 1 ns delays would hide the
* hold margin of the falling-edge capture, so the input bridge is made almost instant and the
* controller's outputs follow a clock edge by a kit flop's clock-to-output time.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/etaprint_cosim.vvp"] delay=200p
AIN [ctl_clk ctl_rst_n ctl_ready ctl_col0 ctl_col1 ctl_col2 ctl_col3 ctl_col4 ctl_col5 ctl_col6 ctl_col7 ctl_col8 ctl_col9 ctl_col10 ctl_col11 ctl_col12 ctl_col13 ctl_col14 ctl_col15]
+ [d_clk d_rst_n d_ready d_col0 d_col1 d_col2 d_col3 d_col4 d_col5 d_col6 d_col7 d_col8 d_col9 d_col10 d_col11 d_col12 d_col13 d_col14 d_col15] to_logic
ACONTROLLER [d_clk d_rst_n d_ready d_col15 d_col14 d_col13 d_col12 d_col11 d_col10 d_col9 d_col8 d_col7 d_col6 d_col5 d_col4 d_col3 d_col2 d_col1 d_col0]
+ [d_hold d_done d_cell_rst d_row_sel7 d_row_sel6 d_row_sel5 d_row_sel4 d_row_sel3 d_row_sel2 d_row_sel1 d_row_sel0 d_pre_n d_row2 d_row1 d_row0 d_valid d_busy d_word15 d_word14 d_word13 d_word12 d_word11 d_word10 d_word9 d_word8 d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0 d_mask15 d_mask14 d_mask13 d_mask12 d_mask11 d_mask10 d_mask9 d_mask8 d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0] controller
AOUT [d_hold d_done d_cell_rst d_row_sel7 d_row_sel6 d_row_sel5 d_row_sel4 d_row_sel3 d_row_sel2 d_row_sel1 d_row_sel0 d_pre_n d_row2 d_row1 d_row0 d_valid d_busy d_word15 d_word14 d_word13 d_word12 d_word11 d_word10 d_word9 d_word8 d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0 d_mask15 d_mask14 d_mask13 d_mask12 d_mask11 d_mask10 d_mask9 d_mask8 d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0]
+ [ctl_hold ctl_done ctl_cell_rst ctl_row_sel7 ctl_row_sel6 ctl_row_sel5 ctl_row_sel4 ctl_row_sel3 ctl_row_sel2 ctl_row_sel1 ctl_row_sel0 ctl_pre_n ctl_row2 ctl_row1 ctl_row0 ctl_valid ctl_busy ctl_word15 ctl_word14 ctl_word13 ctl_word12 ctl_word11 ctl_word10 ctl_word9 ctl_word8 ctl_word7 ctl_word6 ctl_word5 ctl_word4 ctl_word3 ctl_word2 ctl_word1 ctl_word0 ctl_mask15 ctl_mask14 ctl_mask13 ctl_mask12 ctl_mask11 ctl_mask10 ctl_mask9 ctl_mask8 ctl_mask7 ctl_mask6 ctl_mask5 ctl_mask4 ctl_mask3 ctl_mask2 ctl_mask1 ctl_mask0] to_analog

.control
save vdd vdd#branch v.xip.xload.vsupply#branch xip.vddi xip.hdr_gate xip.ready xip.rst xip.bl0 xip.blb0 xip.pre_n ctl_cell_rst ctl_done
save ctl_clk ctl_col0 ctl_col1 ctl_col2 ctl_col3 ctl_col4 ctl_col5 ctl_col6 ctl_col7 ctl_col8 ctl_col9 ctl_col10 ctl_col11 ctl_col12 ctl_col13 ctl_col14 ctl_col15
save
+ enable clk id_valid busy id_row0 id_row1 id_row2 id_word0 id_word1 id_word2 id_word3 id_word4
+ id_word5 id_word6 id_word7 id_word8 id_word9 id_word10 id_word11 id_word12 id_word13 id_word14 id_word15 id_mask0
+ id_mask1 id_mask2 id_mask3 id_mask4 id_mask5 id_mask6 id_mask7 id_mask8 id_mask9 id_mask10 id_mask11 id_mask12
+ id_mask13 id_mask14 id_mask15
save
+ xip.xarray.xr0c0_q xip.xarray.xr0c1_q xip.xarray.xr0c2_q xip.xarray.xr0c3_q xip.xarray.xr0c4_q xip.xarray.xr0c5_q xip.xarray.xr0c6_q xip.xarray.xr0c7_q xip.xarray.xr0c8_q xip.xarray.xr0c9_q xip.xarray.xr0c10_q xip.xarray.xr0c11_q xip.xarray.xr0c12_q xip.xarray.xr0c13_q xip.xarray.xr0c14_q xip.xarray.xr0c15_q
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
tran 10n $&tstop uic
rusage trantime tranpoints

* timing and energy
let half = v(vdd)[0] / 2
meas tran t_enable when v(enable)=$&half rise=1
meas tran t_last when v(id_valid)=$&half fall=1
meas tran t_done when v(ctl_done)=$&half rise=1
meas tran vddi_at_release_v find v(xip.vddi) when v(ctl_cell_rst)=$&half fall=1
meas tran supply_charge integ vdd#branch from=$&t_enable to=$&t_last
meas tran load_charge integ v.xip.xload.vsupply#branch from=$&t_enable to=$&t_last
let enable_to_valid_us = (t_last - t_enable) * 1e6
* the analog blocks alone: the controller's stand-in is taken out of the header's charge
let energy_nj = (-supply_charge - load_charge) * v(vdd)[0] * 1e9
let load_energy_nj = load_charge * v(vdd)[0] * 1e9

* average drop through the header over the seven evaluations
meas tran t_first_release when v(ctl_cell_rst)=$&half fall=1
meas tran t_last_release when v(ctl_cell_rst)=$&half fall=7
* the seventh evaluation ends nine cycles after its release
let t_last_evaluation = t_last_release + 450e-9
let header_drop = v(vdd) - v(xip.vddi)
meas tran header_drop_v avg header_drop from=$&t_first_release to=$&t_last_evaluation
let header_drop_pct = 100 * header_drop_v / v(vdd)[0]
meas tran vddi_min_v min v(xip.vddi) from=$&t_first_release to=$&t_last_evaluation
let vddi_droop_pct = 100 * (v(vdd)[0] - vddi_min_v) / v(vdd)[0]
let t_check = t_done + 0.2e-6
meas tran header_gate_after_done_v find v(xip.hdr_gate) at=$&t_check
print enable_to_valid_us energy_nj load_energy_nj header_drop_pct vddi_droop_pct

* column inputs at the simulator's own time points, for the capture margins
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(ctl_clk) v(ctl_col0) v(ctl_col1) v(ctl_col2) v(ctl_col3) v(ctl_col4) v(ctl_col5) v(ctl_col6) v(ctl_col7) v(ctl_col8) v(ctl_col9) v(ctl_col10) v(ctl_col11) v(ctl_col12) v(ctl_col13) v(ctl_col14) v(ctl_col15)

* waveforms for the read check, on a 10 ns grid
linearize
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xip.vddi) v(ctl_cell_rst) v(xip.hdr_gate) v(xip.ready) v(xip.rst) v(xip.bl0) v(xip.blb0) v(xip.pre_n)
+ v(enable) v(clk) v(id_valid) v(busy) v(id_row0) v(id_row1) v(id_row2) v(id_word0) v(id_word1) v(id_word2) v(id_word3) v(id_word4)
+ v(id_word5) v(id_word6) v(id_word7) v(id_word8) v(id_word9) v(id_word10) v(id_word11) v(id_word12) v(id_word13) v(id_word14) v(id_word15) v(id_mask0)
+ v(id_mask1) v(id_mask2) v(id_mask3) v(id_mask4) v(id_mask5) v(id_mask6) v(id_mask7) v(id_mask8) v(id_mask9) v(id_mask10) v(id_mask11) v(id_mask12)
+ v(id_mask13) v(id_mask14) v(id_mask15)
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
