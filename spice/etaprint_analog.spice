* Etaprint analog top: ID domain, power control and the controller's pin buffers

.subckt etaprint_analog
+ VDD VSS CLK RST_N ENABLE ID_WORD0 ID_WORD1 ID_WORD2 ID_WORD3 ID_WORD4
+ ID_WORD5 ID_WORD6 ID_WORD7 ID_WORD8 ID_WORD9 ID_WORD10 ID_WORD11 ID_WORD12 ID_WORD13 ID_WORD14
+ ID_WORD15 ID_MASK0 ID_MASK1 ID_MASK2 ID_MASK3 ID_MASK4 ID_MASK5 ID_MASK6 ID_MASK7 ID_MASK8
+ ID_MASK9 ID_MASK10 ID_MASK11 ID_MASK12 ID_MASK13 ID_MASK14 ID_MASK15 ID_ROW0 ID_ROW1 ID_ROW2
+ ID_VALID BUSY
+ CTL_CLK CTL_RST_N CTL_READY CTL_COL0 CTL_COL1 CTL_COL2 CTL_COL3 CTL_COL4 CTL_COL5 CTL_COL6
+ CTL_COL7 CTL_COL8 CTL_COL9 CTL_COL10 CTL_COL11 CTL_COL12 CTL_COL13 CTL_COL14 CTL_COL15
+ CTL_HOLD CTL_DONE CTL_CELL_RST CTL_ROW_SEL0 CTL_ROW_SEL1 CTL_ROW_SEL2 CTL_ROW_SEL3 CTL_ROW_SEL4 CTL_ROW_SEL5 CTL_ROW_SEL6
+ CTL_ROW_SEL7 CTL_PRE_N CTL_WORD0 CTL_WORD1 CTL_WORD2 CTL_WORD3 CTL_WORD4 CTL_WORD5 CTL_WORD6 CTL_WORD7
+ CTL_WORD8 CTL_WORD9 CTL_WORD10 CTL_WORD11 CTL_WORD12 CTL_WORD13 CTL_WORD14 CTL_WORD15 CTL_MASK0 CTL_MASK1
+ CTL_MASK2 CTL_MASK3 CTL_MASK4 CTL_MASK5 CTL_MASK6 CTL_MASK7 CTL_MASK8 CTL_MASK9 CTL_MASK10 CTL_MASK11
+ CTL_MASK12 CTL_MASK13 CTL_MASK14 CTL_MASK15 CTL_ROW0 CTL_ROW1 CTL_ROW2 CTL_VALID CTL_BUSY

* header and always-on control
XHEADER HDR_GATE VDD VDDI VSS power_header
XCONTROL ENABLE RST_N HOLD DONE HDR_GATE READY DISCHARGE VDD VSS power_control

* host output clamps
XCLAMP_WORD0 DOM_WORD0 READY ID_WORD0 VDD VSS output_clamp
XCLAMP_WORD1 DOM_WORD1 READY ID_WORD1 VDD VSS output_clamp
XCLAMP_WORD2 DOM_WORD2 READY ID_WORD2 VDD VSS output_clamp
XCLAMP_WORD3 DOM_WORD3 READY ID_WORD3 VDD VSS output_clamp
XCLAMP_WORD4 DOM_WORD4 READY ID_WORD4 VDD VSS output_clamp
XCLAMP_WORD5 DOM_WORD5 READY ID_WORD5 VDD VSS output_clamp
XCLAMP_WORD6 DOM_WORD6 READY ID_WORD6 VDD VSS output_clamp
XCLAMP_WORD7 DOM_WORD7 READY ID_WORD7 VDD VSS output_clamp
XCLAMP_WORD8 DOM_WORD8 READY ID_WORD8 VDD VSS output_clamp
XCLAMP_WORD9 DOM_WORD9 READY ID_WORD9 VDD VSS output_clamp
XCLAMP_WORD10 DOM_WORD10 READY ID_WORD10 VDD VSS output_clamp
XCLAMP_WORD11 DOM_WORD11 READY ID_WORD11 VDD VSS output_clamp
XCLAMP_WORD12 DOM_WORD12 READY ID_WORD12 VDD VSS output_clamp
XCLAMP_WORD13 DOM_WORD13 READY ID_WORD13 VDD VSS output_clamp
XCLAMP_WORD14 DOM_WORD14 READY ID_WORD14 VDD VSS output_clamp
XCLAMP_WORD15 DOM_WORD15 READY ID_WORD15 VDD VSS output_clamp
XCLAMP_MASK0 DOM_MASK0 READY ID_MASK0 VDD VSS output_clamp
XCLAMP_MASK1 DOM_MASK1 READY ID_MASK1 VDD VSS output_clamp
XCLAMP_MASK2 DOM_MASK2 READY ID_MASK2 VDD VSS output_clamp
XCLAMP_MASK3 DOM_MASK3 READY ID_MASK3 VDD VSS output_clamp
XCLAMP_MASK4 DOM_MASK4 READY ID_MASK4 VDD VSS output_clamp
XCLAMP_MASK5 DOM_MASK5 READY ID_MASK5 VDD VSS output_clamp
XCLAMP_MASK6 DOM_MASK6 READY ID_MASK6 VDD VSS output_clamp
XCLAMP_MASK7 DOM_MASK7 READY ID_MASK7 VDD VSS output_clamp
XCLAMP_MASK8 DOM_MASK8 READY ID_MASK8 VDD VSS output_clamp
XCLAMP_MASK9 DOM_MASK9 READY ID_MASK9 VDD VSS output_clamp
XCLAMP_MASK10 DOM_MASK10 READY ID_MASK10 VDD VSS output_clamp
XCLAMP_MASK11 DOM_MASK11 READY ID_MASK11 VDD VSS output_clamp
XCLAMP_MASK12 DOM_MASK12 READY ID_MASK12 VDD VSS output_clamp
XCLAMP_MASK13 DOM_MASK13 READY ID_MASK13 VDD VSS output_clamp
XCLAMP_MASK14 DOM_MASK14 READY ID_MASK14 VDD VSS output_clamp
XCLAMP_MASK15 DOM_MASK15 READY ID_MASK15 VDD VSS output_clamp
XCLAMP_ROW0 DOM_ROW0 READY ID_ROW0 VDD VSS output_clamp
XCLAMP_ROW1 DOM_ROW1 READY ID_ROW1 VDD VSS output_clamp
XCLAMP_ROW2 DOM_ROW2 READY ID_ROW2 VDD VSS output_clamp
XCLAMP_VALID DOM_VALID READY ID_VALID VDD VSS output_clamp
XCLAMP_BUSY DOM_BUSY READY BUSY VDD VSS output_clamp

* array and its drivers
XARRAY RST RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ VDDI VSS id_array
XRESET CELL_RST RST VDDI VSS reset_driver
XROW0 ROW_SEL0 RWL0 VDDI VSS row_driver
XROW1 ROW_SEL1 RWL1 VDDI VSS row_driver
XROW2 ROW_SEL2 RWL2 VDDI VSS row_driver
XROW3 ROW_SEL3 RWL3 VDDI VSS row_driver
XROW4 ROW_SEL4 RWL4 VDDI VSS row_driver
XROW5 ROW_SEL5 RWL5 VDDI VSS row_driver
XROW6 ROW_SEL6 RWL6 VDDI VSS row_driver
XROW7 ROW_SEL7 RWL7 VDDI VSS row_driver
XCOLUMN0 PRE_N CELL_RST BL0 BLB0 COL0 VDDI VSS column_buffer
XCOLUMN1 PRE_N CELL_RST BL1 BLB1 COL1 VDDI VSS column_buffer
XCOLUMN2 PRE_N CELL_RST BL2 BLB2 COL2 VDDI VSS column_buffer
XCOLUMN3 PRE_N CELL_RST BL3 BLB3 COL3 VDDI VSS column_buffer
XCOLUMN4 PRE_N CELL_RST BL4 BLB4 COL4 VDDI VSS column_buffer
XCOLUMN5 PRE_N CELL_RST BL5 BLB5 COL5 VDDI VSS column_buffer
XCOLUMN6 PRE_N CELL_RST BL6 BLB6 COL6 VDDI VSS column_buffer
XCOLUMN7 PRE_N CELL_RST BL7 BLB7 COL7 VDDI VSS column_buffer
XCOLUMN8 PRE_N CELL_RST BL8 BLB8 COL8 VDDI VSS column_buffer
XCOLUMN9 PRE_N CELL_RST BL9 BLB9 COL9 VDDI VSS column_buffer
XCOLUMN10 PRE_N CELL_RST BL10 BLB10 COL10 VDDI VSS column_buffer
XCOLUMN11 PRE_N CELL_RST BL11 BLB11 COL11 VDDI VSS column_buffer
XCOLUMN12 PRE_N CELL_RST BL12 BLB12 COL12 VDDI VSS column_buffer
XCOLUMN13 PRE_N CELL_RST BL13 BLB13 COL13 VDDI VSS column_buffer
XCOLUMN14 PRE_N CELL_RST BL14 BLB14 COL14 VDDI VSS column_buffer
XCOLUMN15 PRE_N CELL_RST BL15 BLB15 COL15 VDDI VSS column_buffer

* controller inputs, kit cells on VDDI
* The clock is held low until ready, so the controller sees no clock while VDDI ramps and its
* input buffers swing only part of the way.
XIN_CLK CTL_CLK CLK READY VDDI VSS sg13g2_and2_2
XIN_RST_N CTL_RST_N RST_N VDDI VSS sg13g2_buf_2
XIN_READY CTL_READY READY VDDI VSS sg13g2_buf_2
XIN_COL0 CTL_COL0 COL0 VDDI VSS sg13g2_buf_1
XIN_COL1 CTL_COL1 COL1 VDDI VSS sg13g2_buf_1
XIN_COL2 CTL_COL2 COL2 VDDI VSS sg13g2_buf_1
XIN_COL3 CTL_COL3 COL3 VDDI VSS sg13g2_buf_1
XIN_COL4 CTL_COL4 COL4 VDDI VSS sg13g2_buf_1
XIN_COL5 CTL_COL5 COL5 VDDI VSS sg13g2_buf_1
XIN_COL6 CTL_COL6 COL6 VDDI VSS sg13g2_buf_1
XIN_COL7 CTL_COL7 COL7 VDDI VSS sg13g2_buf_1
XIN_COL8 CTL_COL8 COL8 VDDI VSS sg13g2_buf_1
XIN_COL9 CTL_COL9 COL9 VDDI VSS sg13g2_buf_1
XIN_COL10 CTL_COL10 COL10 VDDI VSS sg13g2_buf_1
XIN_COL11 CTL_COL11 COL11 VDDI VSS sg13g2_buf_1
XIN_COL12 CTL_COL12 COL12 VDDI VSS sg13g2_buf_1
XIN_COL13 CTL_COL13 COL13 VDDI VSS sg13g2_buf_1
XIN_COL14 CTL_COL14 COL14 VDDI VSS sg13g2_buf_1
XIN_COL15 CTL_COL15 COL15 VDDI VSS sg13g2_buf_1

* controller outputs, kit cells on VDDI
XOUT_HOLD HOLD CTL_HOLD VDDI VSS sg13g2_buf_2
XOUT_DONE DONE CTL_DONE VDDI VSS sg13g2_buf_2
XOUT_CELL_RST CELL_RST CTL_CELL_RST VDDI VSS sg13g2_buf_2
XOUT_ROW_SEL0 ROW_SEL0 CTL_ROW_SEL0 VDDI VSS sg13g2_buf_2
XOUT_ROW_SEL1 ROW_SEL1 CTL_ROW_SEL1 VDDI VSS sg13g2_buf_2
XOUT_ROW_SEL2 ROW_SEL2 CTL_ROW_SEL2 VDDI VSS sg13g2_buf_2
XOUT_ROW_SEL3 ROW_SEL3 CTL_ROW_SEL3 VDDI VSS sg13g2_buf_2
XOUT_ROW_SEL4 ROW_SEL4 CTL_ROW_SEL4 VDDI VSS sg13g2_buf_2
XOUT_ROW_SEL5 ROW_SEL5 CTL_ROW_SEL5 VDDI VSS sg13g2_buf_2
XOUT_ROW_SEL6 ROW_SEL6 CTL_ROW_SEL6 VDDI VSS sg13g2_buf_2
XOUT_ROW_SEL7 ROW_SEL7 CTL_ROW_SEL7 VDDI VSS sg13g2_buf_2
* pre_n fans out to 32 precharge gates
XOUT_PRE_N PRE_N CTL_PRE_N VDDI VSS sg13g2_buf_4
XOUT_WORD0 DOM_WORD0 CTL_WORD0 VDDI VSS sg13g2_buf_2
XOUT_WORD1 DOM_WORD1 CTL_WORD1 VDDI VSS sg13g2_buf_2
XOUT_WORD2 DOM_WORD2 CTL_WORD2 VDDI VSS sg13g2_buf_2
XOUT_WORD3 DOM_WORD3 CTL_WORD3 VDDI VSS sg13g2_buf_2
XOUT_WORD4 DOM_WORD4 CTL_WORD4 VDDI VSS sg13g2_buf_2
XOUT_WORD5 DOM_WORD5 CTL_WORD5 VDDI VSS sg13g2_buf_2
XOUT_WORD6 DOM_WORD6 CTL_WORD6 VDDI VSS sg13g2_buf_2
XOUT_WORD7 DOM_WORD7 CTL_WORD7 VDDI VSS sg13g2_buf_2
XOUT_WORD8 DOM_WORD8 CTL_WORD8 VDDI VSS sg13g2_buf_2
XOUT_WORD9 DOM_WORD9 CTL_WORD9 VDDI VSS sg13g2_buf_2
XOUT_WORD10 DOM_WORD10 CTL_WORD10 VDDI VSS sg13g2_buf_2
XOUT_WORD11 DOM_WORD11 CTL_WORD11 VDDI VSS sg13g2_buf_2
XOUT_WORD12 DOM_WORD12 CTL_WORD12 VDDI VSS sg13g2_buf_2
XOUT_WORD13 DOM_WORD13 CTL_WORD13 VDDI VSS sg13g2_buf_2
XOUT_WORD14 DOM_WORD14 CTL_WORD14 VDDI VSS sg13g2_buf_2
XOUT_WORD15 DOM_WORD15 CTL_WORD15 VDDI VSS sg13g2_buf_2
XOUT_MASK0 DOM_MASK0 CTL_MASK0 VDDI VSS sg13g2_buf_2
XOUT_MASK1 DOM_MASK1 CTL_MASK1 VDDI VSS sg13g2_buf_2
XOUT_MASK2 DOM_MASK2 CTL_MASK2 VDDI VSS sg13g2_buf_2
XOUT_MASK3 DOM_MASK3 CTL_MASK3 VDDI VSS sg13g2_buf_2
XOUT_MASK4 DOM_MASK4 CTL_MASK4 VDDI VSS sg13g2_buf_2
XOUT_MASK5 DOM_MASK5 CTL_MASK5 VDDI VSS sg13g2_buf_2
XOUT_MASK6 DOM_MASK6 CTL_MASK6 VDDI VSS sg13g2_buf_2
XOUT_MASK7 DOM_MASK7 CTL_MASK7 VDDI VSS sg13g2_buf_2
XOUT_MASK8 DOM_MASK8 CTL_MASK8 VDDI VSS sg13g2_buf_2
XOUT_MASK9 DOM_MASK9 CTL_MASK9 VDDI VSS sg13g2_buf_2
XOUT_MASK10 DOM_MASK10 CTL_MASK10 VDDI VSS sg13g2_buf_2
XOUT_MASK11 DOM_MASK11 CTL_MASK11 VDDI VSS sg13g2_buf_2
XOUT_MASK12 DOM_MASK12 CTL_MASK12 VDDI VSS sg13g2_buf_2
XOUT_MASK13 DOM_MASK13 CTL_MASK13 VDDI VSS sg13g2_buf_2
XOUT_MASK14 DOM_MASK14 CTL_MASK14 VDDI VSS sg13g2_buf_2
XOUT_MASK15 DOM_MASK15 CTL_MASK15 VDDI VSS sg13g2_buf_2
XOUT_ROW0 DOM_ROW0 CTL_ROW0 VDDI VSS sg13g2_buf_2
XOUT_ROW1 DOM_ROW1 CTL_ROW1 VDDI VSS sg13g2_buf_2
XOUT_ROW2 DOM_ROW2 CTL_ROW2 VDDI VSS sg13g2_buf_2
XOUT_VALID DOM_VALID CTL_VALID VDDI VSS sg13g2_buf_2
XOUT_BUSY DOM_BUSY CTL_BUSY VDDI VSS sg13g2_buf_2

* estimated wiring
* pre_n runs along all 16 columns, about 120 um
CW_PRE_N PRE_N VSS 25f
* cell_rst, about 60 um from the controller and 120 um along the column buffers
CW_CELL_RST CELL_RST VSS 36f
* row_sel, about 60 um each from the controller to the row drivers
CW_ROW_SEL0 ROW_SEL0 VSS 12f
CW_ROW_SEL1 ROW_SEL1 VSS 12f
CW_ROW_SEL2 ROW_SEL2 VSS 12f
CW_ROW_SEL3 ROW_SEL3 VSS 12f
CW_ROW_SEL4 ROW_SEL4 VSS 12f
CW_ROW_SEL5 ROW_SEL5 VSS 12f
CW_ROW_SEL6 ROW_SEL6 VSS 12f
CW_ROW_SEL7 ROW_SEL7 VSS 12f
* RST, about 40 um from the reset driver to the array's port
CW_RST RST VSS 8f
* host outputs, about 60 um each from the ID domain to the clamps
CW_WORD0 DOM_WORD0 VSS 12f
CW_WORD1 DOM_WORD1 VSS 12f
CW_WORD2 DOM_WORD2 VSS 12f
CW_WORD3 DOM_WORD3 VSS 12f
CW_WORD4 DOM_WORD4 VSS 12f
CW_WORD5 DOM_WORD5 VSS 12f
CW_WORD6 DOM_WORD6 VSS 12f
CW_WORD7 DOM_WORD7 VSS 12f
CW_WORD8 DOM_WORD8 VSS 12f
CW_WORD9 DOM_WORD9 VSS 12f
CW_WORD10 DOM_WORD10 VSS 12f
CW_WORD11 DOM_WORD11 VSS 12f
CW_WORD12 DOM_WORD12 VSS 12f
CW_WORD13 DOM_WORD13 VSS 12f
CW_WORD14 DOM_WORD14 VSS 12f
CW_WORD15 DOM_WORD15 VSS 12f
CW_MASK0 DOM_MASK0 VSS 12f
CW_MASK1 DOM_MASK1 VSS 12f
CW_MASK2 DOM_MASK2 VSS 12f
CW_MASK3 DOM_MASK3 VSS 12f
CW_MASK4 DOM_MASK4 VSS 12f
CW_MASK5 DOM_MASK5 VSS 12f
CW_MASK6 DOM_MASK6 VSS 12f
CW_MASK7 DOM_MASK7 VSS 12f
CW_MASK8 DOM_MASK8 VSS 12f
CW_MASK9 DOM_MASK9 VSS 12f
CW_MASK10 DOM_MASK10 VSS 12f
CW_MASK11 DOM_MASK11 VSS 12f
CW_MASK12 DOM_MASK12 VSS 12f
CW_MASK13 DOM_MASK13 VSS 12f
CW_MASK14 DOM_MASK14 VSS 12f
CW_MASK15 DOM_MASK15 VSS 12f
CW_ROW0 DOM_ROW0 VSS 12f
CW_ROW1 DOM_ROW1 VSS 12f
CW_ROW2 DOM_ROW2 VSS 12f
CW_VALID DOM_VALID VSS 12f
CW_BUSY DOM_BUSY VSS 12f

* controller supply current
* A stand-in of kit devices, because d_cosim draws nothing. It is switched by the gated clock, so
* it draws only once READY is high, as the controller does.
XLOAD CTL_CLK VDDI VSS controller_load

* domain discharge
* Thick oxide, on from the always-on side whenever the header is off. It empties the 100 pF in about
* a microsecond after done, and it takes the charge that the ramp capacitor couples into VDDI when
* the header gate snaps back, which otherwise lifts VDDI above VDD.
XDISCHARGE VDDI DISCHARGE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4e-12 ad=1.9e-12 ps=21.36u pd=10.76u
.ends etaprint_analog
