* ID cell with a second QB-gated pMOS from VDDI straight to Q, beside the stack
.subckt id_cell RST RWL BL BLB VDDI VSS
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR1 Q RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR2 QB RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 PQ QB VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u
XMP1B Q QB VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u
XMP2 Q RST PQ VDDI sg13_lv_pmos w=0.7u l=2.24u ng=1 as=0.07p ad=0.238p ps=0.2u pd=2.08u
XMP3 PQB Q VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u
XMP4 QB RST PQB VDDI sg13_lv_pmos w=0.7u l=2.24u ng=1 as=0.07p ad=0.238p ps=0.2u pd=2.08u
.ends
