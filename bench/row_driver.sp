row_driver bench, one row line with its 16 cells

.csparam vdd={vdd}

* read port of one cell, bench-only stand-in with the sizes of id_cell
.subckt read_port RWL BL BLB Q QB VSS
XMTOP BL RWL read_q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u
XMBOT read_q Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u
XMTOPB BLB RWL read_qb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u
XMBOTB read_qb QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u
.ends read_port

* supplies
VVDDI vddi 0 {vdd}
VVSS vss 0 0

* controller stand-in
* 200 ps edges through 1 kOhm into the kit buffer that drives SEL
VSTIM stim 0 PWL(0 0 10n 0 10.2n {vdd} 60n {vdd} 60.2n 0)
RSTIM stim sel_in 1k
XSELBUF sel sel_in vddi vss sg13g2_buf_2

XDUT sel rwl vddi vss row_driver

* row line, 16 cells and 80 um of wire at 0.2 fF/um
* Bit lines are held at vddi because the precharge keeps them there when a row rises.
* Every cell has Q high on one side, so half the stacks conduct below the read gate.
CRWL rwl vss 16f
XC0 rwl vddi vddi vddi vss vss read_port
XC1 rwl vddi vddi vss vddi vss read_port
XC2 rwl vddi vddi vddi vss vss read_port
XC3 rwl vddi vddi vss vddi vss read_port
XC4 rwl vddi vddi vddi vss vss read_port
XC5 rwl vddi vddi vss vddi vss read_port
XC6 rwl vddi vddi vddi vss vss read_port
XC7 rwl vddi vddi vss vddi vss read_port
XC8 rwl vddi vddi vddi vss vss read_port
XC9 rwl vddi vddi vss vddi vss read_port
XC10 rwl vddi vddi vddi vss vss read_port
XC11 rwl vddi vddi vss vddi vss read_port
XC12 rwl vddi vddi vddi vss vss read_port
XC13 rwl vddi vddi vss vddi vss read_port
XC14 rwl vddi vddi vddi vss vss read_port
XC15 rwl vddi vddi vss vddi vss read_port

.control
save v(sel) v(rwl)
tran 20p 80n

let half = vdd / 2
let high = 0.9 * vdd
let low = 0.1 * vdd

* SEL to 90% of the row line on the rise and to 10% on the fall
meas tran rise_s trig v(sel) val=$&half rise=1 targ v(rwl) val=$&high rise=1
meas tran fall_s trig v(sel) val=$&half fall=1 targ v(rwl) val=$&low fall=1
let rwl_rise_ns = 1e9 * rise_s
let rwl_fall_ns = 1e9 * fall_s
let rwl_settle_ns = max(rwl_rise_ns, rwl_fall_ns)
echo "rwl_rise_ns = $&rwl_rise_ns"
echo "rwl_fall_ns = $&rwl_fall_ns"
echo "rwl_settle_ns = $&rwl_settle_ns"
.endc

.end
