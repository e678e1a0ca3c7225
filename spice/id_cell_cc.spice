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
* The doubled pair area halves the pair's offset variance, so every other
* device counts twice as much as in id_cell. These still conduct while the
* pull-ups turn on during the RST fall. At the 0.3 um2 of id_cell they gave
* 2.5% of the offset variance on one die, so they get four times the area.
XMR1 Q RST VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 1.2 um2 against the release overlap, same W/L
XMR2 QB RST VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 1.2 um2 against the release overlap, same W/L

* Pull-up stacks
* The switch's W and L mismatch (4 nm and 2 nm in the kit at any size) moved
* the offset by about 3 mV a sigma at 1 x 0.13 um and as much at 2 x 0.26 um,
* most likely through its gate capacitance on the other node. At 0.5 um the
* whole switch adds about a quarter of the variance that it did at 1 um.
* The RST pMOS sets the charging current after release, and 1% of mismatch in
* that current moves the decision by 6 to 8 mV, so it gets twice the
* area of id_cell at the same W/L.
XMP1 PQ QB VDDI VDDI sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.05p ps=1.68u pd=0.2u $ narrow switch, little gate area on QB
XMP2 Q RST PQ VDDI sg13_lv_pmos w=1u l=3.2u ng=1 as=0.1p ad=0.34p ps=0.2u pd=2.68u $ 3.2 um2 for current matching, W/L of id_cell
XMP3 PQB Q VDDI VDDI sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.05p ps=1.68u pd=0.2u $ narrow switch, little gate area on Q
XMP4 QB RST PQB VDDI sg13_lv_pmos w=1u l=3.2u ng=1 as=0.1p ad=0.34p ps=0.2u pd=2.68u $ 3.2 um2 for current matching, W/L of id_cell

* Read port
XMA1 BL RWL RQ VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u $ minimum, reads far faster than needed
XMS1 RQ Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u $ minimum gate load on Q
XMA2 BLB RWL RQB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.015p ad=0.051p ps=0.2u pd=0.98u $ minimum, reads far faster than needed
XMS2 RQB QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.015p ps=0.98u pd=0.2u $ minimum gate load on QB
.ends
