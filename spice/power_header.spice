* Power-gating header and decoupling of the ID domain

.subckt power_header GATE VDD VDDI VSS

* header switch
* Thick oxide at 160 um leaks about 16 nA at fast_hot and still gives about 0.3 kohm at
* slow_cold, a drop of about 1% at the tens of uA that the lit domain draws.
XM1 VDDI GATE VDD VDD sg13_hv_pmos w=160u l=0.4u ng=16 as=3.34e-11 ad=3.04e-11 ps=186.68u pd=166.08u

* ramp capacitor
* GATE to VDDI, so the gate sits on a Miller plateau while VDDI rises and the rise time is set by
* this capacitor and the sink current in power_control, not by the header threshold.
XC1 GATE VDDI cap_cmim w=20u l=20u

* domain decoupling
* About 100 pF. The controller draws about 8.8 pC at the rising edge that releases the array and
* the cells about 1.7 pC more, faster than the header can follow, so this holds the droop under 10%.
* Thin oxide for density. Its gate leakage (about 3 uA at tt, 38 uA at fast_hot) flows only while lit.
XM2 VSS VDDI VSS VSS sg13_lv_nmos w=1520u l=5u ng=152 as=2.918e-10 ad=2.888e-10 ps=1598.36u pd=1577.76u

.ends power_header
