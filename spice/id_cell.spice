* Identifier cell: reset NOR latch that resolves on its own mismatch
.subckt id_cell RST RWL BL BLB VDDI VSS

* Cross-coupled pair
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum area, its VT mismatch is the bit
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum area, its VT mismatch is the bit

* Reset pull-downs
* These still conduct while the pull-ups turn on during the RST fall, so their
* VT mismatch sets where each node starts from. They get 0.3 um2 for that.
XMR1 Q RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ area against the release overlap
XMR2 QB RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ area against the release overlap

* Pull-up stacks
* The RST pMOS sets the charging current after release, and 1% of mismatch in
* that current moves the decision by about 4 mV, so it gets the area. Its W/L
* stays low so that the nMOS pair and not the switch decides. At 0.8 um2 it
* left one die above 5% of the offset variance, so it is drawn at 1.57 um2.
XMP1 PQ QB VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u $ wide switch in triode, little gain from its gate
XMP2 Q RST PQ VDDI sg13_lv_pmos w=0.7u l=2.24u ng=1 as=0.07p ad=0.238p ps=0.2u pd=2.08u $ 1.57 um2 for current matching, same W/L
XMP3 PQB Q VDDI VDDI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u $ wide switch in triode, little gain from its gate
XMP4 QB RST PQB VDDI sg13_lv_pmos w=0.7u l=2.24u ng=1 as=0.07p ad=0.238p ps=0.2u pd=2.08u $ 1.57 um2 for current matching, same W/L

* Read port
XMA1 BL RWL RQ VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u $ minimum, reads far faster than needed
XMS1 RQ Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u $ minimum gate load on Q
XMA2 BLB RWL RQB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u $ minimum, reads far faster than needed
XMS2 RQB QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u $ minimum gate load on QB
.ends
