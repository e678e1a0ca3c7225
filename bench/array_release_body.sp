* Drivers, column buffers and header around a drawn array: one release, then a read of every row

* Only the arrays are drawn, so the blocks around them are their schematics.
.include $ROOT/spice/reset_driver.spice
.include $ROOT/spice/row_driver.spice
.include $ROOT/spice/column_buffer.spice
.include $ROOT/spice/power_header.spice
.include $ROOT/spice/controller_load.spice

* always-on supply and header
* The header gate is held on through 10 kOhm, about the on-resistance of power_control's snap
* stack (9.6 to 11.4 kOhm over the corners), with power_control's 20 fF of gate wire, so the gate
* follows VDDI through the ramp capacitor as it does in the product.
VDD vdd 0 {vdd}
VHDR_GATE hdr_gate_source 0 0
RHDR_GATE hdr_gate_source hdr_gate 10k
CW_HDR_GATE hdr_gate 0 20f
XHEADER hdr_gate vdd vddi 0 power_header

* controller pins
* Each pin is a bench source through 1 kOhm, about a kit flop's output, into its kit buffer on VDDI.
* The operating point is the state at the end of a reset: cell_rst, every row select and pre_n
* high, so the cells are held, every row line is up and the bit lines are cleared.
*   1 ns   every row select falls
*   26 ns  cell_rst falls, which releases the cells and the clear
*   51 ns  pre_n falls half a 50 ns cycle later and the bit lines precharge
*   row r  select and pre_n rise at 56 + 10 r ns and fall together 5 ns later
* The reads run on a 10 ns cycle in place of the product's 50 ns, because a read settles within
* a few ns at slow_cold and nothing else moves. As in the product, the row select and pre_n move
* on the same edges, so the post script samples the bit lines as the first of the row line and
* pre_n starts to fall, before the precharge restores the discharged line.
VCELL_RST cell_rst_source 0 pwl(0 {vdd} 26n {vdd} 26.1n 0)
RCELL_RST cell_rst_source ctl_cell_rst 1k
XOUT_CELL_RST cell_rst ctl_cell_rst vddi 0 sg13g2_buf_2
VPRE_N pre_n_source 0 pwl(0 {vdd} 51n {vdd} 51.1n 0
+ 56n 0 56.1n {vdd} 61n {vdd} 61.1n 0
+ 66n 0 66.1n {vdd} 71n {vdd} 71.1n 0
+ 76n 0 76.1n {vdd} 81n {vdd} 81.1n 0
+ 86n 0 86.1n {vdd} 91n {vdd} 91.1n 0
+ 96n 0 96.1n {vdd} 101n {vdd} 101.1n 0
+ 106n 0 106.1n {vdd} 111n {vdd} 111.1n 0
+ 116n 0 116.1n {vdd} 121n {vdd} 121.1n 0
+ 126n 0 126.1n {vdd} 131n {vdd} 131.1n 0
+ )
RPRE_N pre_n_source ctl_pre_n 1k
* pre_n fans out to 32 precharge gates
XOUT_PRE_N pre_n ctl_pre_n vddi 0 sg13g2_buf_4
* pre_n runs along all 16 columns, about 120 um, as in etaprint_analog
CW_PRE_N pre_n 0 25f
VROW_SEL0 row_sel0_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 56n 0 56.1n {vdd} 61n {vdd} 61.1n 0)
RROW_SEL0 row_sel0_source ctl_row_sel0 1k
XOUT_ROW_SEL0 row_sel0 ctl_row_sel0 vddi 0 sg13g2_buf_2
VROW_SEL1 row_sel1_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 66n 0 66.1n {vdd} 71n {vdd} 71.1n 0)
RROW_SEL1 row_sel1_source ctl_row_sel1 1k
XOUT_ROW_SEL1 row_sel1 ctl_row_sel1 vddi 0 sg13g2_buf_2
VROW_SEL2 row_sel2_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 76n 0 76.1n {vdd} 81n {vdd} 81.1n 0)
RROW_SEL2 row_sel2_source ctl_row_sel2 1k
XOUT_ROW_SEL2 row_sel2 ctl_row_sel2 vddi 0 sg13g2_buf_2
VROW_SEL3 row_sel3_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 86n 0 86.1n {vdd} 91n {vdd} 91.1n 0)
RROW_SEL3 row_sel3_source ctl_row_sel3 1k
XOUT_ROW_SEL3 row_sel3 ctl_row_sel3 vddi 0 sg13g2_buf_2
VROW_SEL4 row_sel4_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 96n 0 96.1n {vdd} 101n {vdd} 101.1n 0)
RROW_SEL4 row_sel4_source ctl_row_sel4 1k
XOUT_ROW_SEL4 row_sel4 ctl_row_sel4 vddi 0 sg13g2_buf_2
VROW_SEL5 row_sel5_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 106n 0 106.1n {vdd} 111n {vdd} 111.1n 0)
RROW_SEL5 row_sel5_source ctl_row_sel5 1k
XOUT_ROW_SEL5 row_sel5 ctl_row_sel5 vddi 0 sg13g2_buf_2
VROW_SEL6 row_sel6_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 116n 0 116.1n {vdd} 121n {vdd} 121.1n 0)
RROW_SEL6 row_sel6_source ctl_row_sel6 1k
XOUT_ROW_SEL6 row_sel6 ctl_row_sel6 vddi 0 sg13g2_buf_2
VROW_SEL7 row_sel7_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 126n 0 126.1n {vdd} 131n {vdd} 131.1n 0)
RROW_SEL7 row_sel7_source ctl_row_sel7 1k
XOUT_ROW_SEL7 row_sel7 ctl_row_sel7 vddi 0 sg13g2_buf_2

* controller clock and its load on VDDI
* A 20 MHz clock whose rising edge comes 300 ps before the release, as in a start-up. The load is the
* stand-in for the controller's supply current and draws its charge at every rising edge, so it also
* lands 0.3 ns before the reads of rows 2 and 7, where the product launches a row at a rising edge.
VCLK clk_source 0 pulse({vdd} 0 0.7n 200p 200p 24.8n 50n)
RCLK clk_source clk 500
XIN_CLK ctl_clk clk vddi 0 sg13g2_buf_2
XLOAD ctl_clk vddi 0 controller_load

* wire loads, estimated as in etaprint_analog
CW_CELL_RST cell_rst 0 36f
CW_ROW_SEL0 row_sel0 0 12f
CW_ROW_SEL1 row_sel1 0 12f
CW_ROW_SEL2 row_sel2 0 12f
CW_ROW_SEL3 row_sel3 0 12f
CW_ROW_SEL4 row_sel4 0 12f
CW_ROW_SEL5 row_sel5 0 12f
CW_ROW_SEL6 row_sel6 0 12f
CW_ROW_SEL7 row_sel7 0 12f
CW_RST rst 0 8f

* drivers
XRESET cell_rst rst vddi 0 reset_driver
XROW0 row_sel0 rwl0 vddi 0 row_driver
XROW1 row_sel1 rwl1 vddi 0 row_driver
XROW2 row_sel2 rwl2 vddi 0 row_driver
XROW3 row_sel3 rwl3 vddi 0 row_driver
XROW4 row_sel4 rwl4 vddi 0 row_driver
XROW5 row_sel5 rwl5 vddi 0 row_driver
XROW6 row_sel6 rwl6 vddi 0 row_driver
XROW7 row_sel7 rwl7 vddi 0 row_driver

* column buffers, each output into a kit cell input
XCOLUMN0 pre_n cell_rst bl0 blb0 col0 vddi 0 column_buffer
XIN_COL0 ctl_col0 col0 vddi 0 sg13g2_buf_1
XCOLUMN1 pre_n cell_rst bl1 blb1 col1 vddi 0 column_buffer
XIN_COL1 ctl_col1 col1 vddi 0 sg13g2_buf_1
XCOLUMN2 pre_n cell_rst bl2 blb2 col2 vddi 0 column_buffer
XIN_COL2 ctl_col2 col2 vddi 0 sg13g2_buf_1
XCOLUMN3 pre_n cell_rst bl3 blb3 col3 vddi 0 column_buffer
XIN_COL3 ctl_col3 col3 vddi 0 sg13g2_buf_1
XCOLUMN4 pre_n cell_rst bl4 blb4 col4 vddi 0 column_buffer
XIN_COL4 ctl_col4 col4 vddi 0 sg13g2_buf_1
XCOLUMN5 pre_n cell_rst bl5 blb5 col5 vddi 0 column_buffer
XIN_COL5 ctl_col5 col5 vddi 0 sg13g2_buf_1
XCOLUMN6 pre_n cell_rst bl6 blb6 col6 vddi 0 column_buffer
XIN_COL6 ctl_col6 col6 vddi 0 sg13g2_buf_1
XCOLUMN7 pre_n cell_rst bl7 blb7 col7 vddi 0 column_buffer
XIN_COL7 ctl_col7 col7 vddi 0 sg13g2_buf_1
XCOLUMN8 pre_n cell_rst bl8 blb8 col8 vddi 0 column_buffer
XIN_COL8 ctl_col8 col8 vddi 0 sg13g2_buf_1
XCOLUMN9 pre_n cell_rst bl9 blb9 col9 vddi 0 column_buffer
XIN_COL9 ctl_col9 col9 vddi 0 sg13g2_buf_1
XCOLUMN10 pre_n cell_rst bl10 blb10 col10 vddi 0 column_buffer
XIN_COL10 ctl_col10 col10 vddi 0 sg13g2_buf_1
XCOLUMN11 pre_n cell_rst bl11 blb11 col11 vddi 0 column_buffer
XIN_COL11 ctl_col11 col11 vddi 0 sg13g2_buf_1
XCOLUMN12 pre_n cell_rst bl12 blb12 col12 vddi 0 column_buffer
XIN_COL12 ctl_col12 col12 vddi 0 sg13g2_buf_1
XCOLUMN13 pre_n cell_rst bl13 blb13 col13 vddi 0 column_buffer
XIN_COL13 ctl_col13 col13 vddi 0 sg13g2_buf_1
XCOLUMN14 pre_n cell_rst bl14 blb14 col14 vddi 0 column_buffer
XIN_COL14 ctl_col14 col14 vddi 0 sg13g2_buf_1
XCOLUMN15 pre_n cell_rst bl15 blb15 col15 vddi 0 column_buffer
XIN_COL15 ctl_col15 col15 vddi 0 sg13g2_buf_1

.control
save rst vddi hdr_gate pre_n rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
save bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
save blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
* output on a 20 ps grid, internal steps of at most 1 ns
tran 20p 136n 0 1n
rusage time tranpoints traniter
linearize
set wr_singlescale
set wr_vecnames
wrdata array.txt v(rst) v(vddi) v(hdr_gate) v(pre_n)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15)
+ v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(blb8) v(blb9) v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15)
.endc
