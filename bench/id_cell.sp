id_cell testbench: offset test source, reset release and one read
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/id_cell.spice

.param vdd=1.2
.csparam vdd={vdd}
.param offset_mv=0
.param mm_pair=1 mm_reset=1 mm_switch=1 mm_pullup=1 mm_read=1
.temp 25
.options method=gear reltol=1e-4

* Bench copy of id_cell with a test source
* Keep this copy device for device equal to spice/id_cell.spice. VOFFSET sits
* between QB and the input of the Q-side NOR, so a positive offset_mv pulls Q
* toward 0. The mm_* parameters switch mismatch off per device group.
.subckt id_cell_probe RST RWL BL BLB VDDI VSS
VOFFSET QBT QB dc {offset_mv*1e-3}
XMN1 Q QBT VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok={mm_pair}
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u mm_ok={mm_pair}
XMR1 Q RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u mm_ok={mm_reset}
XMR2 QB RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u mm_ok={mm_reset}
XMP1 PQ QBT VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u mm_ok={mm_switch}
XMP2 Q RST PQ VDDI sg13_lv_pmos w=0.5u l=1.6u ng=1 as=0.05p ad=0.17p ps=0.2u pd=1.68u mm_ok={mm_pullup}
XMP3 PQB Q VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u mm_ok={mm_switch}
XMP4 QB RST PQB VDDI sg13_lv_pmos w=0.5u l=1.6u ng=1 as=0.05p ad=0.17p ps=0.2u pd=1.68u mm_ok={mm_pullup}
XMA1 BL RWL RQ VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u mm_ok={mm_read}
XMS1 RQ Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u mm_ok={mm_read}
XMA2 BLB RWL RQB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u mm_ok={mm_read}
XMS2 RQB QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u mm_ok={mm_read}
.ends

* Supplies
VSUP VDDI 0 dc {vdd}
VGND VSS 0 dc 0

* Reset: held through the read-port preset, released at 20 ns
VRST RSTSRC VSS pwl(0 {vdd} 20n {vdd} 20.15n 0)
RRST RSTSRC RST 500

* Row line: preset pulse during reset, then one read
VRWL RWLSRC VSS pwl(0 0 4n 0 4.15n {vdd} 12n {vdd} 12.15n 0 62n 0 62.15n {vdd} 102n {vdd} 102.15n 0)
RRWL RWLSRC RWL 1k

* Bit-line precharge, off for the read
VPRE PRESRC VSS pwl(0 0 60n 0 60.15n {vdd})
RPRE PRESRC PRE_N 1k
XPRE1 BL PRE_N VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPRE2 BLB PRE_N VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Bit-line load: column wire and sense inverter
CBL BL VSS 50f
CBLB BLB VSS 50f
XSENSE1 SENSE1 BL VDDI VSS sg13g2_inv_1
XSENSE2 SENSE2 BLB VDDI VSS sg13g2_inv_1

X0 RST RWL BL BLB VDDI VSS id_cell_probe

* Unselected cell of the same column
X1 RST VSS BL BLB VDDI VSS id_cell

.save v(rst) v(rwl) v(bl) v(blb) v(x0.q) v(x0.qb)
.tran 5p 110n

.control
run
let half = vdd/2
let qdiff = abs(v(x0.q) - v(x0.qb))
meas tran q_at_read find v(x0.q) at=58n
let q_final = q_at_read gt half
meas tran resolve trig v(rst) val=half fall=1 targ qdiff val=half rise=1
let resolve_ps = resolve*1e12
let bl_low = (v(bl) + v(blb) - abs(v(bl) - v(blb)))/2
meas tran read trig v(rwl) val=half rise=2 targ bl_low val=vdd-0.5 fall=1
let read_ns = read*1e9
echo "q_final = $&q_final"
echo "resolve_ps = $&resolve_ps"
echo "read_ns = $&read_ns"
.endc
.end
