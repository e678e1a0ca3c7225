* Flat array of two core cells and one dummy, nets named as an extraction names them
.subckt id_array RST RWL0 BL0 BL1 BLB0 BLB1 VDDI VSS
X0 VSS xr0c0_qb xr0c0_q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
X1 xr0c0_qb xr0c0_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
X2 VSS RST xr0c0_q VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
X3 xr0c0_qb RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
X4 VDDI xr0c0_qb xr0c0_pq VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.1p ad=0.34p ps=0.2u pd=2.68u
X5 xr0c0_pq RST xr0c0_q VDDI sg13_lv_pmos w=0.5u l=1.6u ng=1 as=0.17p ad=0.05p ps=1.68u pd=0.2u
X6 xr0c0_pqb xr0c0_q VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u
X7 xr0c0_qb RST xr0c0_pqb VDDI sg13_lv_pmos w=0.5u l=1.6u ng=1 as=0.05p ad=0.17p ps=0.2u pd=1.68u
X8 BL0 RWL0 xr0c0_rq VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u
X9 xr0c0_rq xr0c0_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u
X10 BLB0 RWL0 xr0c0_rqb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u
X11 VSS xr0c0_qb xr0c0_rqb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u
X12 xr0c1_q xr0c1_qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
X13 VSS xr0c1_q xr0c1_qb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
X14 xr0c1_q RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
X15 xr0c1_qb RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
X16 xr0c1_pq xr0c1_qb VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u
X17 xr0c1_q RST xr0c1_pq VDDI sg13_lv_pmos w=0.5u l=1.6u ng=1 as=0.05p ad=0.17p ps=0.2u pd=1.68u
X18 xr0c1_pqb xr0c1_q VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u
X19 xr0c1_qb RST xr0c1_pqb VDDI sg13_lv_pmos w=0.5u l=1.6u ng=1 as=0.05p ad=0.17p ps=0.2u pd=1.68u
X20 BL1 RWL0 xr0c1_rq VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u
X21 xr0c1_rq xr0c1_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u
X22 BLB1 RWL0 xr0c1_rqb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u
X23 xr0c1_rqb xr0c1_qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u
X24 xdt0_q xdt0_qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
X25 xdt0_qb xdt0_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
X26 xdt0_q VDDI VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
X27 xdt0_qb VDDI VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
X28 xdt0_pq xdt0_qb VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u
X29 xdt0_q VDDI xdt0_pq VDDI sg13_lv_pmos w=0.5u l=1.6u ng=1 as=0.05p ad=0.17p ps=0.2u pd=1.68u
X30 xdt0_pqb xdt0_q VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u
X31 xdt0_qb VDDI xdt0_pqb VDDI sg13_lv_pmos w=0.5u l=1.6u ng=1 as=0.05p ad=0.17p ps=0.2u pd=1.68u
C0 RST VSS 1.2f
.ends
