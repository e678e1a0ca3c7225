* Bit line precharge, clear and sense for one column

.subckt column_buffer PRE_N CLEAR BL BLB COL VDDI VSS

* precharge
* two identical devices so BL and BLB look the same to the cells
* 0.5 um restores a fully discharged bit line in under 1 ns at slow_cold
XMPB BL PRE_N VDDI VDDI sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPBB BLB PRE_N VDDI VDDI sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clear during cell reset
* With every row line raised, these pull the middle node of both read stacks of every cell in the
* column to 0 V, so each evaluation starts from the same read-port state whatever the last one read.
* The precharge is off while CLEAR is high. 0.3 um empties a bit line in about 1 ns at slow_cold.
XMCB BL CLEAR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCBB BLB CLEAR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sense inverter
* near-minimum devices keep the bit line load small, and the 0.4 um pMOS puts the trip point near mid-supply
XMSN COL BL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSP COL BL VDDI VDDI sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* matching load on BLB
* A copy of the sense inverter whose output goes nowhere. It gives BLB the same gate load as BL, and with BLB precharged it draws no current.
XMDN dummy_out BLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDP dummy_out BLB VDDI VDDI sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* COL route to the controller, about 100 um at 0.2 fF/um
CCOL COL VSS 20f

.ends column_buffer
