column_buffer bench, one column read as a 1 and then as a 0

.csparam vdd={vdd}

* read port of one cell, bench-only stand-in with the sizes of id_cell
.subckt read_port RWL BL BLB Q QB VSS
XMTOP BL RWL read_q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u
XMBOT read_q Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u
XMTOPB BLB RWL read_qb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u
XMBOTB read_qb QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u
.ends read_port

* one of the other 15 columns, there only to load PRE_N
* Its bit lines are lumped at 15 fF each (50 um of wire and ten idle cells).
.subckt idle_column PRE_N VDDI VSS
XBUFFER PRE_N VSS bl blb col VDDI VSS column_buffer
CBL bl VSS 15f
CBLB blb VSS 15f
XNEXT col_next col VDDI VSS sg13g2_buf_1
.ends idle_column

* supplies
VVDDI vddi 0 {vdd}
VVSS vss 0 0

* controller stand-in
* PRE_N and both row selects change on the same clock edges, with 200 ps edges through 1 kOhm into the kit buffers.
VPRE pre_stim 0 PWL(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd})
VSEL0 sel0_stim 0 PWL(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0)
VSEL1 sel1_stim 0 PWL(0 0 150n 0 150.2n {vdd})
RPRE pre_stim pre_in 1k
RSEL0 sel0_stim sel0_in 1k
RSEL1 sel1_stim sel1_in 1k
XPREBUF pre_n pre_in vddi vss sg13g2_buf_2
XSEL0BUF sel0 sel0_in vddi vss sg13g2_buf_2
XSEL1BUF sel1 sel1_in vddi vss sg13g2_buf_2

* row drivers of the two rows read
XROW0 sel0 rwl0 vddi vss row_driver
XROW1 sel1 rwl1 vddi vss row_driver

* row line loads, 15 more cells and 80 um of wire each
CRWL0 rwl0 vss 31f
CRWL1 rwl1 vss 31f

* column under test
* Row 0 holds a 1 and row 1 a 0. Rows 0 and 2 to 7 all hold Q high, which is the worst leakage onto BL while row 1 reads its 0.
XCELL0 rwl0 bl blb vddi vss vss read_port
XCELL1 rwl1 bl blb vss vddi vss read_port
XCELL2 vss bl blb vddi vss vss read_port
XCELL3 vss bl blb vddi vss vss read_port
XCELL4 vss bl blb vddi vss vss read_port
XCELL5 vss bl blb vddi vss vss read_port
XCELL6 vss bl blb vddi vss vss read_port
XCELL7 vss bl blb vddi vss vss read_port

* dummies, held in reset with both nodes low
XDUMMY0 vss bl blb vss vss vss read_port
XDUMMY1 vss bl blb vss vss vss read_port

* bit line wire, 50 um at 0.2 fF/um
CBL bl vss 10f
CBLB blb vss 10f

XDUT pre_n vss bl blb col vddi vss column_buffer
XCOLNEXT col_next col vddi vss sg13g2_buf_1

* PRE_N runs across all 16 columns, about 80 um of wire
CPRE pre_n vss 16f
XIDLE1 pre_n vddi vss idle_column
XIDLE2 pre_n vddi vss idle_column
XIDLE3 pre_n vddi vss idle_column
XIDLE4 pre_n vddi vss idle_column
XIDLE5 pre_n vddi vss idle_column
XIDLE6 pre_n vddi vss idle_column
XIDLE7 pre_n vddi vss idle_column
XIDLE8 pre_n vddi vss idle_column
XIDLE9 pre_n vddi vss idle_column
XIDLE10 pre_n vddi vss idle_column
XIDLE11 pre_n vddi vss idle_column
XIDLE12 pre_n vddi vss idle_column
XIDLE13 pre_n vddi vss idle_column
XIDLE14 pre_n vddi vss idle_column
XIDLE15 pre_n vddi vss idle_column

* sense trip point
* A spare copy with its input tied to its output and precharge off settles at the trip point of the sense inverter.
XTRIP vddi vss trip vddi trip vddi vss column_buffer

.control
save v(pre_n) v(rwl0) v(bl) v(blb) v(col) v(trip)
tran 50p 200n

let half = vdd / 2
let restored = 0.95 * vdd

meas tran read1_s trig v(rwl0) val=$&half rise=1 targ v(col) val=$&half rise=1
meas tran precharge_s trig v(pre_n) val=$&half fall=1 targ v(bl) val=$&restored rise=1 td=100n
meas tran bl_min min v(bl) from=150n to=200n
meas tran sense_trip_v find v(trip) at=190n
meas tran col_read0_v max v(col) from=150n to=200n

let read1_ns = 1e9 * read1_s
let precharge_ns = 1e9 * precharge_s
let read0_margin_v = bl_min - sense_trip_v
echo "read1_ns = $&read1_ns"
echo "read0_margin_v = $&read0_margin_v"
echo "precharge_ns = $&precharge_ns"
echo "sense_trip_v = $&sense_trip_v"
echo "col_read0_v = $&col_read0_v"
.endc

.end
