* Identifier cell with a common-centroid pair: reset NOR latch that resolves on its own mismatch
.subckt id_cell_cc RST RWL BL BLB VDDI VSS

* Cross-coupled pair, two fingers a device
* Junctions assume the cross-quad: two strips, each holding one finger of each
* device with the fingers' sources on one shared VSS contact and each drain on
* its own end contact. Q and QB then see the same diffusion. ABBA in one strip
* would put two end drains on Q and one shared drain on QB.
XMN1A Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0285p ad=0.051p ps=0.38u pd=0.98u $ minimum finger, the pair's VT mismatch is the bit
XMN1B Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0285p ad=0.051p ps=0.38u pd=0.98u $ minimum finger, the pair's VT mismatch is the bit
XMN2A QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0285p ad=0.051p ps=0.38u pd=0.98u $ minimum finger, the pair's VT mismatch is the bit
XMN2B QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0285p ad=0.051p ps=0.38u pd=0.98u $ minimum finger, the pair's VT mismatch is the bit

* Reset pull-downs
XMR1 Q RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ area against the release overlap
XMR2 QB RST VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ area against the release overlap

* Pull-up stacks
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
