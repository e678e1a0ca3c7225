* Start-up request, header ramp and ready detection on the always-on supply

.subckt power_control ENABLE RST_N HOLD DONE HDR_GATE READY DISCHARGE VDD VSS

* Thick oxide throughout, because thin-oxide devices leak several nA per um at fast_hot. The sink
* mirror is the one thin-oxide part, and a thick-oxide switch cuts it off in standby.
* Logic uses 0.5 um nMOS and 1 um pMOS at minimum length.

* enable inverter
XP1 CLKB ENABLE VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XN1 CLKB ENABLE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u

* done and ready
* READY sits at the bottom of the stack, so a floating DONE from the dark domain draws nothing.
XP2 DONE_READY_B DONE VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XP3 DONE_READY_B READY VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XN2 DONE_READY_B DONE DONE_STACK VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=6.25e-14 ad=1.7e-13 ps=0.75u pd=1.68u
XN3 DONE_STACK READY VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=6.25e-14 ps=1.68u pd=0.75u

* clear, from reset or done
XP4 CLEAR RST_N VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XP5 CLEAR DONE_READY_B VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XN4 CLEAR RST_N CLEAR_STACK VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=6.25e-14 ad=1.7e-13 ps=0.75u pd=1.68u
XN5 CLEAR_STACK DONE_READY_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=6.25e-14 ps=1.68u pd=0.75u

* master latch
* With D tied high the master is a NOR set-reset latch, set while ENABLE is low. Clear wins, so a
* clear with ENABLE still high leaves the master empty and only a new rising edge can set REQUEST.
XP6 MASTER_STACK CLEAR VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=1.25e-13 ps=2.68u pd=1.25u
XP7 MASTER MASTER_B MASTER_STACK VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=1.25e-13 ad=3.4e-13 ps=1.25u pd=2.68u
XN6 MASTER CLEAR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u
XN7 MASTER MASTER_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u

XP8 MASTER_B_STACK CLKB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=1.25e-13 ps=2.68u pd=1.25u
XP9 MASTER_B MASTER MASTER_B_STACK VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=1.25e-13 ad=3.4e-13 ps=1.25u pd=2.68u
XN8 MASTER_B CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u
XN9 MASTER_B MASTER VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u

* set on the rising edge
XP10 SET_STACK MASTER_B VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=1.25e-13 ps=2.68u pd=1.25u
XP11 SET CLKB SET_STACK VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=1.25e-13 ad=3.4e-13 ps=1.25u pd=2.68u
XN10 SET MASTER_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u
XN11 SET CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u

* request latch
XP12 REQUEST_STACK CLEAR VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=1.25e-13 ps=2.68u pd=1.25u
XP13 REQUEST REQUEST_B REQUEST_STACK VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=1.25e-13 ad=3.4e-13 ps=1.25u pd=2.68u
XN12 REQUEST CLEAR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u
XN13 REQUEST REQUEST_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u

XP14 REQUEST_B_STACK SET VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=1.25e-13 ps=2.68u pd=1.25u
XP15 REQUEST_B REQUEST REQUEST_B_STACK VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=1.25e-13 ad=3.4e-13 ps=1.25u pd=2.68u
XN14 REQUEST_B SET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u
XN15 REQUEST_B REQUEST VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u

* The latch output REQUEST_B also falls while SET and CLEAR overlap, so ON is taken from an
* inverter on REQUEST instead.
XP16 REQUEST_N REQUEST VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XN16 REQUEST_N REQUEST VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u

* hold and ready
XP17 HOLD_READY_B HOLD VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XP18 HOLD_READY_B READY VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XN17 HOLD_READY_B HOLD HOLD_STACK VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=6.25e-14 ad=1.7e-13 ps=0.75u pd=1.68u
XN18 HOLD_STACK READY VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=6.25e-14 ps=1.68u pd=0.75u

* header on
XP19 ON REQUEST_N VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XP20 ON HOLD_READY_B VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XN19 ON REQUEST_N ON_STACK VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=6.25e-14 ad=1.7e-13 ps=0.75u pd=1.68u
XN20 ON_STACK HOLD_READY_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=6.25e-14 ps=1.68u pd=0.75u

* ramp driver
* Strong pull-up, so the header turns off within tens of ns.
XP21 HDR_GATE ON VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
* The sink mirrors a resistor current down to about 1.5 uA at tt. A sink biased from VDD alone
* spreads the VDDI rise by more than 4x over corners, and the resistor brings that to about 2x.
XN21 HDR_GATE ON SINK_STACK VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=1.25e-13 ad=3.4e-13 ps=1.25u pd=2.68u
XN27 SINK_STACK BIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=1.25e-13 ps=2.68u pd=1.25u

* sink reference
XP25 REFERENCE_TOP DISCHARGE VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
* rppd for its small tempco, about 125 kohm and 6 uA at tt
XR1 REFERENCE_TOP BIAS VSS rppd w=0.5u l=240u
* Four fingers of the sink's own width give 4:1. One wider device would shift the ratio by 2x
* over corners through its narrow-width effect.
XN28 BIAS BIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=4 as=1.06e-12 ad=7.6e-13 ps=8.12u pd=5.52u

* ON_B also drives the domain's discharge device, gate-only
XP26 DISCHARGE ON VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XN29 DISCHARGE ON VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u

* ready detector
* A small copy of the header against a fixed 1.6 uA sink trips at about 3 uA/um at tt. The clock
* into the domain is held low until READY, so on the plateau the header carries only the decap's
* charging current and the load's leakage, about 2 uA/um at fast_hot where the ramp is fastest.
* READY therefore waits until VDDI is up (93% of VDD at fast_hot) and the gate has fallen further.
XP22 DETECT HDR_GATE VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u
XN22 DETECT VDD VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u

XP23 DETECT_B DETECT VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XN23 DETECT_B DETECT VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u

* READY drives 37 clamps and the controller's reset buffer
XP24 READY DETECT_B VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XN24 READY DETECT_B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u

* gate snap
* Once READY rises the gate is pulled the rest of the way to 0 V. The loop is regenerative and
* ON cuts it at once when the header turns off.
XN25 HDR_GATE READY SNAP_STACK VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=1.25e-13 ad=3.4e-13 ps=1.25u pd=2.68u
XN26 SNAP_STACK ON VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=3.4e-13 ad=1.25e-13 ps=2.68u pd=1.25u

* wire loads
* HDR_GATE, about 100 um to the header
CW1 HDR_GATE VSS 20f
* READY, about 1 mm along the clamps and into the domain
CW2 READY VSS 200f
* DISCHARGE, about 100 um to the discharge device
CW5 DISCHARGE VSS 20f
* HOLD and DONE, about 200 um each from the controller
CW3 HOLD VSS 40f
CW4 DONE VSS 40f

.ends power_control
