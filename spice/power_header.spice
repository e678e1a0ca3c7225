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
* About 15 pF, so that with the domain's own capacitance the 1 pC of an evaluation burst droops
* VDDI by under 5%. Thin oxide for density, and its gate leakage of a few uA flows only while lit.
XM2 VSS VDDI VSS VSS sg13_lv_nmos w=240u l=5u ng=24 as=4.86e-11 ad=4.56e-11 ps=269.72u pd=249.12u

.ends power_header
