* Flat array of two two-finger core cells, nets named as an extraction names them
* Each finger is its own device, and X1 and X13 have drain and source the other way round.
.subckt id_array_cc RST RWL0 BL0 BL1 BLB0 BLB1 VDDI VSS
X0 xr0c0_q xr0c0_qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.0285p ps=0.98u pd=0.38u
X1 VSS xr0c0_qb xr0c0_q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0285p ad=0.051p ps=0.38u pd=0.98u
X2 xr0c0_qb xr0c0_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.0285p ps=0.98u pd=0.38u
X3 xr0c0_qb xr0c0_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.0285p ps=0.98u pd=0.38u
X4 VSS RST xr0c0_q VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
X5 xr0c0_qb RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
X6 VDDI xr0c0_qb xr0c0_pq VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.1p ad=0.34p ps=0.2u pd=2.68u
X7 xr0c0_pq RST xr0c0_q VDDI sg13_lv_pmos w=0.7u l=2.24u ng=1 as=0.238p ad=0.07p ps=2.08u pd=0.2u
X8 xr0c0_pqb xr0c0_q VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u
X9 xr0c0_qb RST xr0c0_pqb VDDI sg13_lv_pmos w=0.7u l=2.24u ng=1 as=0.07p ad=0.238p ps=0.2u pd=2.08u
X10 BL0 RWL0 xr0c0_rq VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u
X11 xr0c0_rq xr0c0_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u
X12 xr0c1_q xr0c1_qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.0285p ps=0.98u pd=0.38u
X13 VSS xr0c1_qb xr0c1_q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0285p ad=0.051p ps=0.38u pd=0.98u
X14 VSS xr0c1_q xr0c1_qb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0285p ad=0.051p ps=0.38u pd=0.98u
X15 xr0c1_qb xr0c1_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.0285p ps=0.98u pd=0.38u
X16 xr0c1_q RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
X17 xr0c1_qb RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
X18 xr0c1_pq xr0c1_qb VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u
X19 xr0c1_q RST xr0c1_pq VDDI sg13_lv_pmos w=0.7u l=2.24u ng=1 as=0.07p ad=0.238p ps=0.2u pd=2.08u
X20 xr0c1_pqb xr0c1_q VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u
X21 xr0c1_qb RST xr0c1_pqb VDDI sg13_lv_pmos w=0.7u l=2.24u ng=1 as=0.07p ad=0.238p ps=0.2u pd=2.08u
X22 BL1 RWL0 xr0c1_rq VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u
X23 xr0c1_rq xr0c1_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u
.ends
