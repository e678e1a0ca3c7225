* Reset driver: four tapered inverters from the controller buffer to RST
.subckt reset_driver IN RST VDDI VSS

* Stage 1
XMN1 N1 IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ light load on the kit buffer
XMP1 N1 IN VDDI VDDI sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ skewed for the release edge

* Stage 2
XMN2 N2 N1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ skewed for the release edge
XMP2 N2 N1 VDDI VDDI sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* Stage 3
XMN3 N3 N2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMP3 N3 N2 VDDI VDDI sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ skewed for the release edge

* Output stage
* RST carries about 4 pF. Its fall is held to about 0.3 ns at fast_hot and 0.4 ns at slow_cold.
* A faster edge dumped the channel charge of every reset device onto Q and QB and kicked both
* nodes to -0.63 V at fast_hot, past the drain junctions' turn-on, and drooped VDDI by 10%.
XMN4 RST N3 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12 as=4.8p ad=4.2p ps=30.4u pd=28.2u $ kick held to -0.3 V
XMP4 RST N3 VDDI VDDI sg13_lv_pmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
.ends
