power_control, power_header and output_clamp block bench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/power_header.spice
.include ../spice/power_control.spice
.include ../spice/output_clamp.spice
.include ../spice/controller_load.spice

.param vdd=1.2

* 1 for a 1 us enable pulse, 0 to leave enable high after boot
.param enable_pulse=1
* 1 for a second start-up requested 100 ns after the first done, while VDDI still decays
.param restart=0

* supplies
Vdd vdd 0 {vdd}
Vhost host_vdd 0 {vdd}

* host inputs
* With restart, enable falls at 12.10 us if it is still high and rises again at 12.15 us.
Venable enable_source 0 PWL(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u {enable_pulse ? 0 : vdd}
+ 12.10u {enable_pulse ? 0 : vdd} 12.102u {restart ? 0 : (enable_pulse ? 0 : vdd)}
+ 12.15u {restart ? 0 : (enable_pulse ? 0 : vdd)} 12.152u {restart ? vdd : (enable_pulse ? 0 : vdd)}
+ 13.15u {restart ? vdd : (enable_pulse ? 0 : vdd)} 13.152u {enable_pulse ? 0 : vdd})
Vrestart restart_flag 0 {restart}
Renable enable_source enable 1k
Vreset reset_source 0 PWL(0 0 0.5u 0 0.502u {vdd})
Rreset reset_source rst_n 1k

* device under test
Xheader hdr_gate vdd vddi 0 power_header
Xcontrol enable rst_n hold done hdr_gate ready discharge vdd 0 power_control
Xclamp in ready out vdd 0 output_clamp
XDISCHARGE vddi discharge 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4e-12 ad=1.9e-12 ps=21.36u pd=10.76u

* the domain
* The header's own decap, the controller's load on a clock gated by READY, and the array and
* drivers as their capacitance. No resistor stands in for a discharge path.
Cdomain vddi 0 5p
Vclock clock 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
Xclock_gate load_clock clock ready vddi 0 sg13g2_and2_2
Xload load_clock vddi 0 controller_load
* 1 pC in 2 ns at 7 us, as when all cells resolve
Iburst vddi 0 PWL(0 0 7u 0 7.001u 1m 7.002u 0)

* controller pins, buffered on VDDI
* HOLD rises a few cycles after the worst-case READY, and DONE follows the end of HOLD. The
* controller is held in reset once READY falls, so DONE is a pulse. A restart repeats the
* sequence from the second enable at 12.15 us.
Vhold hold_source 0 PWL(0 0 3u 0 3.002u {vdd} 12u {vdd} 12.002u 0
+ 16u 0 16.002u {restart ? vdd : 0} 25u {restart ? vdd : 0} 25.002u 0)
Rhold hold_source hold_in 1k
Xhold hold hold_in vddi 0 sg13g2_buf_2
Vdone done_source 0 PWL(0 0 12.05u 0 12.052u {vdd} 12.1u {vdd} 12.102u 0
+ 25.05u 0 25.052u {restart ? vdd : 0} 25.1u {restart ? vdd : 0} 25.102u 0)
Rdone done_source done_in 1k
Xdone done done_in vddi 0 sg13g2_buf_2
Vword word_source 0 PWL(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd})
Rword word_source word_in 1k
Xword in word_in vddi 0 sg13g2_buf_2
Xready_buffer ready_in_domain ready vddi 0 sg13g2_buf_2

* loads
* READY pins of the other 36 clamps, about 3 fF each
Cclamps ready 0 110f
Xhost host_out out host_vdd 0 sg13g2_buf_1
Chost out 0 20f

.control
save vddi ready enable hdr_gate in out vdd done restart_flag
tran 2n 31u
let restart_run = v(restart_flag)[0]

meas tran supply find v(vdd) at=1u
let low = 0.1*supply
let half = 0.5*supply
let high = 0.9*supply
meas tran vddi_rise_s trig v(vddi) val=$&low rise=1 targ v(vddi) val=$&high rise=1
let vddi_rise_ns = vddi_rise_s*1e9
echo "vddi_rise_ns = $&vddi_rise_ns"

meas tran ready_s trig v(enable) val=$&half rise=1 targ v(ready) val=$&half rise=1
let ready_us = ready_s*1e6
echo "ready_us = $&ready_us"

meas tran vddi_at_ready_v find v(vddi) when v(ready)=$&half rise=1
echo "vddi_at_ready_v = $&vddi_at_ready_v"
let vddi_at_ready_pct = 100*vddi_at_ready_v/supply
echo "vddi_at_ready_pct = $&vddi_at_ready_pct"

meas tran clamp_rise_s trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran clamp_fall_s trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
let clamp_delay_ns = max(clamp_rise_s, clamp_fall_s)*1e9
echo "clamp_delay_ns = $&clamp_delay_ns"

meas tran vddi_before_burst find v(vddi) at=6.99u
meas tran vddi_burst_min min v(vddi) from=7u to=7.2u
let vddi_droop_pct = 100*(vddi_before_burst - vddi_burst_min)/supply
echo "vddi_droop_pct = $&vddi_droop_pct"

meas tran ready_off_s trig v(done) val=$&half rise=1 targ v(ready) val=$&half fall=1
let ready_off_ns = ready_off_s*1e9
echo "ready_off_ns = $&ready_off_ns"

* five us after the last DONE, with the clamp input still high in the dark domain
meas tran t_last_done when v(done)=$&half rise=last
let t_dark = t_last_done + 5e-6
meas tran vddi_late find v(vddi) at=$&t_dark
meas tran out_late find v(out) at=$&t_dark
let dark_after_done = (vddi_late lt low) and (out_late lt low)
echo "dark_after_done = $&dark_after_done"

* VDDI against VDD once the header turns off
meas tran t_first_done when v(done)=$&half rise=1
meas tran vddi_after_off_max max v(vddi) from=$&t_first_done to=$&t_dark
meas tran vdd_after_off find v(vdd) at=$&t_first_done
let vddi_over_vdd_mv = 1000 * (vddi_after_off_max - vdd_after_off)
echo "vddi_over_vdd_mv = $&vddi_over_vdd_mv"

if restart_run > 0
  meas tran restart_ready_s trig v(enable) val=$&half rise=2 targ v(ready) val=$&half rise=2
  let restart_ready_us = restart_ready_s * 1e6
  echo "restart_ready_us = $&restart_ready_us"
  meas tran vddi_at_restart_v find v(vddi) when v(enable)=$&half rise=2
  echo "vddi_at_restart_v = $&vddi_at_restart_v"
  meas tran vddi_at_restart_ready_v find v(vddi) when v(ready)=$&half rise=2
  echo "vddi_at_restart_ready_v = $&vddi_at_restart_ready_v"
end
.endc

.end
