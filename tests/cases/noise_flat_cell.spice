* ID cell written by hand in the form that an extraction gives: devices X0 to X11, drain and source in any order
.subckt id_cell RST RWL BL BLB VDDI VSS
X0 pq RST q VDDI sg13_lv_pmos w=0.5u l=1.6u
X1 rq q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X2 rqb RWL BLB VSS sg13_lv_nmos w=0.15u l=0.13u
X3 VSS RST qb VSS sg13_lv_nmos w=0.3u l=1u
X4 VSS qb q VSS sg13_lv_nmos w=0.15u l=0.13u
X5 qb q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X6 qb RST pqb VDDI sg13_lv_pmos w=0.5u l=1.6u
X7 VDDI qb pq VDDI sg13_lv_pmos w=1u l=0.13u
X8 q RST VSS VSS sg13_lv_nmos w=0.3u l=1u
X9 pqb q VDDI VDDI sg13_lv_pmos w=1u l=0.13u
X10 BL RWL rq VSS sg13_lv_nmos w=0.15u l=0.13u
X11 VSS qb rqb VSS sg13_lv_nmos w=0.15u l=0.13u
C0 q VSS 0.3f
C1 qb VSS 0.3f
.ends id_cell
