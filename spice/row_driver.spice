* Row line driver, one per row

.subckt row_driver SEL RWL VDDI VSS

* input inverter
* kept small so the controller's buffer sees about 2 fF
XMN1 sel_inverted SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 sel_inverted SEL VDDI VDDI sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output inverter
* sized for the row line (32 read gates and up to 80 um of wire), which it settles in well under 5 ns at slow_cold
XMN2 RWL sel_inverted VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 RWL sel_inverted VDDI VDDI sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends row_driver
