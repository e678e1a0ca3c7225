* Stand-in for the controller's supply current on VDDI, built from kit devices

* d_cosim draws no current, so this block draws the controller's charge at every rising edge of its
* clock and the controller's leakage at the corner. Benches read its current through VSUPPLY.
.subckt controller_load CLK VDDI VSS

* charge a cycle at 1.2 V
* The flow's start-up takes 4374 ns from ready to done, 87.5 cycles at 20 MHz. The store on gated
* clocks with a clock tree of small buffers gives 0.920 nJ a start-up by the flow's report, 8.77 pC a
* cycle at 1.2 V (the first controller, clocked in every cycle, gave 27.1 pC). Resize the load here
* alone, from the flow's charge_per_cycle_pc.
* cap_cmim gives 1.50 fF/um2 at cap_typ (7.94 pF measured for 72.7 um square). The buffers add
* about 0.2 pC, so the capacitor takes the rest and the stand-in draws about 8.8 pC a cycle at tt.
.param charge_per_cycle=8.57p
.param load_side={sqrt(charge_per_cycle / 1.2 / 1.5e-3)}

* supply path, for current measurements
VSUPPLY VDDI SUPPLY 0

* switched charge
* All of a cycle's charge is drawn at the rising edge, where the controller launches its outputs.
* That is pessimistic for the release, where the store does not switch.
XBUF_CLK CLK_BUFFERED CLK SUPPLY VSS sg13g2_buf_2
XBUF_LOAD LOAD CLK_BUFFERED SUPPLY VSS sg13g2_buf_16
XC1 LOAD VSS cap_cmim w={load_side} l={load_side}

* leakage
* One off thin-oxide nMOS, sized for the flow's 361 to 376 nA at typical (366 nA measured with the buffers).
* On the ss models at 125 C and 1.08 V the stand-in leaks 2.6 uA against 1874 nA at the slow Liberty
* corner, so we leave the corners to the kit's models. At fast_hot it leaks about 72 uA.
XM1 SUPPLY VSS VSS VSS sg13_lv_nmos w=2860u l=0.13u ng=52 as=5.599e-10 ad=5.434e-10 ps=2990.36u pd=2879.76u

.ends controller_load
