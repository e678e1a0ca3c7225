* Host-output clamp, low while READY is low

.subckt output_clamp IN READY OUT VDD VSS

* Thick oxide throughout, because 37 of these share a leakage budget of about 40 nA at fast_hot.

* nand of IN and READY
* READY sits at the bottom of the stack, so a floating IN from the dark domain draws nothing.
XP1 OUT_B IN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XP2 OUT_B READY VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XN1 OUT_B IN STACK VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=6.25e-14 ad=1.7e-13 ps=0.75u pd=1.68u
XN2 STACK READY VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=6.25e-14 ps=1.68u pd=0.75u

* output driver
* Sized for one host gate and about 20 fF of wire, a few ns at slow_cold.
XP3 OUT OUT_B VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68u pd=3.68u
XN3 OUT OUT_B VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 as=2.55e-13 ad=2.55e-13 ps=2.18u pd=2.18u

.ends output_clamp
