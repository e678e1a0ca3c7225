standby current of the always-on blocks with the ID domain dark
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/power_header.spice
.include ../spice/power_control.spice
.include ../spice/output_clamp.spice

.param vdd=1.2
.temp 25
.options method=gear reltol=1e-4

* supplies, one per part so that each is reported
Vheader vdd_header 0 {vdd}
Vcontrol vdd_control 0 {vdd}
Vclamps vdd_clamps 0 {vdd}
Vhost host_vdd 0 {vdd}

* host inputs
* RST_N is pulsed low once at the start, so that the request latch starts from a defined state
* and not from whatever the operating point settles on.
Venable enable_source 0 0
Renable enable_source enable 1k
Vreset reset_source 0 PWL(0 0 1u 0 1.002u {vdd})
Rreset reset_source rst_n 1k

* always-on blocks
Xheader hdr_gate vdd_header vddi 0 power_header
Xcontrol enable rst_n hold done hdr_gate ready discharge vdd_control 0 power_control

* stand-in for the rest of the dark domain
Cdomain vddi 0 5p
Rdomain vddi 0 40k

* controller pins, buffered on the dark VDDI
Vdark dark_source 0 0
Rdark dark_source dark_in 1k
Xhold hold dark_in vddi 0 sg13g2_buf_2
Xdone done dark_in vddi 0 sg13g2_buf_2
Xready_buffer ready_in_domain ready vddi 0 sg13g2_buf_2

* host-output clamps, each with its controller buffer and host gate
Xword0 word0 dark_in vddi 0 sg13g2_buf_2
Xclamp0 word0 ready out0 vdd_clamps 0 output_clamp
Xhost0 host_out0 out0 host_vdd 0 sg13g2_buf_1
Chost0 out0 0 20f
Xword1 word1 dark_in vddi 0 sg13g2_buf_2
Xclamp1 word1 ready out1 vdd_clamps 0 output_clamp
Xhost1 host_out1 out1 host_vdd 0 sg13g2_buf_1
Chost1 out1 0 20f
Xword2 word2 dark_in vddi 0 sg13g2_buf_2
Xclamp2 word2 ready out2 vdd_clamps 0 output_clamp
Xhost2 host_out2 out2 host_vdd 0 sg13g2_buf_1
Chost2 out2 0 20f
Xword3 word3 dark_in vddi 0 sg13g2_buf_2
Xclamp3 word3 ready out3 vdd_clamps 0 output_clamp
Xhost3 host_out3 out3 host_vdd 0 sg13g2_buf_1
Chost3 out3 0 20f
Xword4 word4 dark_in vddi 0 sg13g2_buf_2
Xclamp4 word4 ready out4 vdd_clamps 0 output_clamp
Xhost4 host_out4 out4 host_vdd 0 sg13g2_buf_1
Chost4 out4 0 20f
Xword5 word5 dark_in vddi 0 sg13g2_buf_2
Xclamp5 word5 ready out5 vdd_clamps 0 output_clamp
Xhost5 host_out5 out5 host_vdd 0 sg13g2_buf_1
Chost5 out5 0 20f
Xword6 word6 dark_in vddi 0 sg13g2_buf_2
Xclamp6 word6 ready out6 vdd_clamps 0 output_clamp
Xhost6 host_out6 out6 host_vdd 0 sg13g2_buf_1
Chost6 out6 0 20f
Xword7 word7 dark_in vddi 0 sg13g2_buf_2
Xclamp7 word7 ready out7 vdd_clamps 0 output_clamp
Xhost7 host_out7 out7 host_vdd 0 sg13g2_buf_1
Chost7 out7 0 20f
Xword8 word8 dark_in vddi 0 sg13g2_buf_2
Xclamp8 word8 ready out8 vdd_clamps 0 output_clamp
Xhost8 host_out8 out8 host_vdd 0 sg13g2_buf_1
Chost8 out8 0 20f
Xword9 word9 dark_in vddi 0 sg13g2_buf_2
Xclamp9 word9 ready out9 vdd_clamps 0 output_clamp
Xhost9 host_out9 out9 host_vdd 0 sg13g2_buf_1
Chost9 out9 0 20f
Xword10 word10 dark_in vddi 0 sg13g2_buf_2
Xclamp10 word10 ready out10 vdd_clamps 0 output_clamp
Xhost10 host_out10 out10 host_vdd 0 sg13g2_buf_1
Chost10 out10 0 20f
Xword11 word11 dark_in vddi 0 sg13g2_buf_2
Xclamp11 word11 ready out11 vdd_clamps 0 output_clamp
Xhost11 host_out11 out11 host_vdd 0 sg13g2_buf_1
Chost11 out11 0 20f
Xword12 word12 dark_in vddi 0 sg13g2_buf_2
Xclamp12 word12 ready out12 vdd_clamps 0 output_clamp
Xhost12 host_out12 out12 host_vdd 0 sg13g2_buf_1
Chost12 out12 0 20f
Xword13 word13 dark_in vddi 0 sg13g2_buf_2
Xclamp13 word13 ready out13 vdd_clamps 0 output_clamp
Xhost13 host_out13 out13 host_vdd 0 sg13g2_buf_1
Chost13 out13 0 20f
Xword14 word14 dark_in vddi 0 sg13g2_buf_2
Xclamp14 word14 ready out14 vdd_clamps 0 output_clamp
Xhost14 host_out14 out14 host_vdd 0 sg13g2_buf_1
Chost14 out14 0 20f
Xword15 word15 dark_in vddi 0 sg13g2_buf_2
Xclamp15 word15 ready out15 vdd_clamps 0 output_clamp
Xhost15 host_out15 out15 host_vdd 0 sg13g2_buf_1
Chost15 out15 0 20f
Xword16 word16 dark_in vddi 0 sg13g2_buf_2
Xclamp16 word16 ready out16 vdd_clamps 0 output_clamp
Xhost16 host_out16 out16 host_vdd 0 sg13g2_buf_1
Chost16 out16 0 20f
Xword17 word17 dark_in vddi 0 sg13g2_buf_2
Xclamp17 word17 ready out17 vdd_clamps 0 output_clamp
Xhost17 host_out17 out17 host_vdd 0 sg13g2_buf_1
Chost17 out17 0 20f
Xword18 word18 dark_in vddi 0 sg13g2_buf_2
Xclamp18 word18 ready out18 vdd_clamps 0 output_clamp
Xhost18 host_out18 out18 host_vdd 0 sg13g2_buf_1
Chost18 out18 0 20f
Xword19 word19 dark_in vddi 0 sg13g2_buf_2
Xclamp19 word19 ready out19 vdd_clamps 0 output_clamp
Xhost19 host_out19 out19 host_vdd 0 sg13g2_buf_1
Chost19 out19 0 20f
Xword20 word20 dark_in vddi 0 sg13g2_buf_2
Xclamp20 word20 ready out20 vdd_clamps 0 output_clamp
Xhost20 host_out20 out20 host_vdd 0 sg13g2_buf_1
Chost20 out20 0 20f
Xword21 word21 dark_in vddi 0 sg13g2_buf_2
Xclamp21 word21 ready out21 vdd_clamps 0 output_clamp
Xhost21 host_out21 out21 host_vdd 0 sg13g2_buf_1
Chost21 out21 0 20f
Xword22 word22 dark_in vddi 0 sg13g2_buf_2
Xclamp22 word22 ready out22 vdd_clamps 0 output_clamp
Xhost22 host_out22 out22 host_vdd 0 sg13g2_buf_1
Chost22 out22 0 20f
Xword23 word23 dark_in vddi 0 sg13g2_buf_2
Xclamp23 word23 ready out23 vdd_clamps 0 output_clamp
Xhost23 host_out23 out23 host_vdd 0 sg13g2_buf_1
Chost23 out23 0 20f
Xword24 word24 dark_in vddi 0 sg13g2_buf_2
Xclamp24 word24 ready out24 vdd_clamps 0 output_clamp
Xhost24 host_out24 out24 host_vdd 0 sg13g2_buf_1
Chost24 out24 0 20f
Xword25 word25 dark_in vddi 0 sg13g2_buf_2
Xclamp25 word25 ready out25 vdd_clamps 0 output_clamp
Xhost25 host_out25 out25 host_vdd 0 sg13g2_buf_1
Chost25 out25 0 20f
Xword26 word26 dark_in vddi 0 sg13g2_buf_2
Xclamp26 word26 ready out26 vdd_clamps 0 output_clamp
Xhost26 host_out26 out26 host_vdd 0 sg13g2_buf_1
Chost26 out26 0 20f
Xword27 word27 dark_in vddi 0 sg13g2_buf_2
Xclamp27 word27 ready out27 vdd_clamps 0 output_clamp
Xhost27 host_out27 out27 host_vdd 0 sg13g2_buf_1
Chost27 out27 0 20f
Xword28 word28 dark_in vddi 0 sg13g2_buf_2
Xclamp28 word28 ready out28 vdd_clamps 0 output_clamp
Xhost28 host_out28 out28 host_vdd 0 sg13g2_buf_1
Chost28 out28 0 20f
Xword29 word29 dark_in vddi 0 sg13g2_buf_2
Xclamp29 word29 ready out29 vdd_clamps 0 output_clamp
Xhost29 host_out29 out29 host_vdd 0 sg13g2_buf_1
Chost29 out29 0 20f
Xword30 word30 dark_in vddi 0 sg13g2_buf_2
Xclamp30 word30 ready out30 vdd_clamps 0 output_clamp
Xhost30 host_out30 out30 host_vdd 0 sg13g2_buf_1
Chost30 out30 0 20f
Xword31 word31 dark_in vddi 0 sg13g2_buf_2
Xclamp31 word31 ready out31 vdd_clamps 0 output_clamp
Xhost31 host_out31 out31 host_vdd 0 sg13g2_buf_1
Chost31 out31 0 20f
Xword32 word32 dark_in vddi 0 sg13g2_buf_2
Xclamp32 word32 ready out32 vdd_clamps 0 output_clamp
Xhost32 host_out32 out32 host_vdd 0 sg13g2_buf_1
Chost32 out32 0 20f
Xword33 word33 dark_in vddi 0 sg13g2_buf_2
Xclamp33 word33 ready out33 vdd_clamps 0 output_clamp
Xhost33 host_out33 out33 host_vdd 0 sg13g2_buf_1
Chost33 out33 0 20f
Xword34 word34 dark_in vddi 0 sg13g2_buf_2
Xclamp34 word34 ready out34 vdd_clamps 0 output_clamp
Xhost34 host_out34 out34 host_vdd 0 sg13g2_buf_1
Chost34 out34 0 20f
Xword35 word35 dark_in vddi 0 sg13g2_buf_2
Xclamp35 word35 ready out35 vdd_clamps 0 output_clamp
Xhost35 host_out35 out35 host_vdd 0 sg13g2_buf_1
Chost35 out35 0 20f
Xword36 word36 dark_in vddi 0 sg13g2_buf_2
Xclamp36 word36 ready out36 vdd_clamps 0 output_clamp
Xhost36 host_out36 out36 host_vdd 0 sg13g2_buf_1
Chost36 out36 0 20f

.control
save vddi ready hdr_gate vheader#branch vcontrol#branch vclamps#branch
tran 10n 20u

meas tran header_a avg i(vheader) from=10u to=20u
meas tran control_a avg i(vcontrol) from=10u to=20u
meas tran clamps_a avg i(vclamps) from=10u to=20u
let header_na = -header_a*1e9
let control_na = -control_a*1e9
let clamps_na = -clamps_a*1e9
let supply_na = header_na + control_na + clamps_na
echo "header_na = $&header_na"
echo "control_na = $&control_na"
echo "clamps_na = $&clamps_na"
echo "supply_na = $&supply_na"

meas tran vddi_standby_v find v(vddi) at=20u
.endc

.end
