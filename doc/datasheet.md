# Etaprint datasheet

Etaprint gives every die of IHP SG13G2 its own 128-bit identifier, read at boot from transistor mismatch.
An array of 8 x 16 cross-coupled NOR latches sits in a switched domain (VDDI) behind a pMOS header. When
the host raises enable, the IP lights the domain, releases every latch seven times, and streams the eight
16-bit words of the identifier, each with a mask that marks the bits on which all seven reads agreed. The
domain then goes dark again, so between start-ups only a small always-on power control draws current.
There are no fuses, no trim and no stored data: the mask is the only correction, and a host that compares
identifiers should compare only the bits whose mask is 1 in both.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | always-on supply, 1.08 to 1.32 V, and ground |
| clk | in | start-up clock, 20 MHz (all figures below are at 20 MHz) |
| rst_n | in | asynchronous reset of the controller and of the start-up request, active low. Hold it low until VDD is up, because the request has no power-on reset (with rst_n high at power-up the domain was seen to light with no enable). |
| enable | in | a rising edge requests one start-up; the level does not matter |
| id_word[15:0] | out | one row of the identifier |
| id_mask[15:0] | out | 1 where all seven reads of that bit agreed |
| id_row[2:0] | out | the row in id_word |
| id_valid | out | high for one clock with each word, eight clocks in a row |
| busy | out | high while a start-up runs, low from the clock after the last word |

Every output is held low by a clamp while the domain is dark, so the host sees defined levels at all times.
Each output drives one host gate and about 20 fF of wire. A host further away needs a buffer near the IP,
because a load of about 1 pF was seen too slow for a 20 MHz capture at slow_cold.

## Host interface

```
clk       _/‾\_/‾\_/‾\_/‾\_ ... _/‾\_/‾\_/‾\_ ... _/‾\_/‾\_/‾\_/‾\_
enable    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... (a rising edge starts it; may stay high or fall at any time)
busy      ________________ ... ___/‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
id_valid  ________________ ... _____________ ... _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
id_row    ================ ... ============= ... =X 0 X 1 X ... X 7 X=====
id_word   ================ ... ============= ... =X w0X w1X ... X w7X=====
          |<-- domain ramp, up to 1.5 us -->|<- 77 cycles ->|<- 8 cycles ->|
```

| event | when |
|---|---|
| enable rises to the domain being ready (header on, VDDI at 93% of VDD or more at the three corners; at 1.08 V and 125 C, with slow or fast transistors, ready can rise before VDDI reaches 90%) | 0.56 to 1.47 us over the corners (power_control bench) |
| ready to busy high | 3 clock cycles (two synchronise the reset release) |
| busy high to the first valid word | 77 clock cycles: 7 of settle and 70 for seven evaluations of 10 cycles |
| words | id_valid high for 8 cycles in a row, rows 0 to 7 in order, one word and mask a cycle |
| last word to busy low | busy falls at the clock edge that ends the last word |
| enable to the last valid word | see startup_time in the table below (15 us at most) |

A host captures id_word, id_mask and id_row at the rising clock edge that ends each cycle of id_valid. The
outputs change shortly after the rising edge. After the last word the controller releases the header and
the domain goes dark within a few microseconds. A new rising edge of enable after the last word starts a
new start-up, also while VDDI still decays; an enable held high does not. A rising edge of enable during a start-up is absorbed: the
request is already set and only the controller's done clears it, so the running start-up completes and no
second one follows. Asserting rst_n during a start-up ends it. The domain goes dark, no words follow, and
a new rising edge of enable is needed. A domain that drops during a start-up restarts the controller from
its reset, so a host should wait for the eight words and not for busy alone.

## How the bits are made

Each cell is a pair of cross-coupled NOR gates, held at Q = QB = 0 by its reset line. When the reset
falls, both outputs rise and the latch resolves to the sign of its own offset, which comes mostly from the
threshold mismatch of the minimum-size nMOS pair. A cell whose offset lies within a few millivolts of zero
can resolve either way from read to read because of device noise. The controller reads the array seven
times in each start-up, keeps the first read as the word, and clears a mask bit wherever a later read
differs. Up to about 6% of the bits are masked, depending on the die and the corner (the model, below), and
a kept bit is wrong with a probability of about 1e-4 or less.

The bits also move between corners of supply and temperature, because the offset of every cell moves by a
few millivolts. A host that enrolls a die at one corner and reads it at another should allow for the
corner flips in the table (a few percent of the bits).

## Electrical characteristics

Conditions: tt is 1.2 V and 25 C with typical models, slow_cold is 1.08 V and -40 C with slow models, and
fast_hot is 1.32 V and 125 C with fast models. Dies 1 and 2 are two fixed mismatch draws, and a draw is the
same die at every corner. The array is simulated from its extracted layout (capacitance only), and the
other analog blocks from their schematics with estimated wire loads. The controller is simulated in
d_cosim, which draws no current, so a stand-in of kit devices on VDDI draws its charge a cycle (8.77 pC,
from the flow) and its leakage in every bench of the whole circuit. Model figures are estimates: they
rest on the offsets of each cell, bisected on the extracted array, and on a latch noise that comes from
.noise on one gate. The tables below, with each row's runs, are generated by `python3 -m etaprint.datasheet`
from the CI pass on 53f23ae (`.ci/run` in a fresh clone).

<!-- generated tables: begin -->
### etaprint

| Row | Limit | Min | Typ (tt) | Max | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|---|---|---|
| vddi_droop_at_release | 10.0 % at most | 7.75 (tt die 1) | 7.75, 7.87 | 8.50 (fast_hot die 2) | 7.75, 7.87 | 7.96, 8.03 | 8.38, 8.50 | extracted array, other blocks schematic |
| header_drop | 3.00 % at most | 1.59 (tt die 2) | 1.59, 1.59 | 2.70 (slow_cold die 1) | 1.59, 1.59 | 2.70, 2.69 | 1.80, 1.80 | extracted array, other blocks schematic, controller in d_cosim |
| latch_noise | 2.50 mV at most | 0.712 (slow_cold) | 1.04 | 1.41 (fast_hot) | 1.04 | 0.712 | 1.41 | extracted cell, estimate from .noise |
| noise_check | 0.650 to 1.50 | 0.463 (tt) | 0.463 | 3.98 (slow_cold) | 0.463 | 3.98 | 0.729 | noise_check |
| cell_systematic_offset | -1.00 to 1.00 mV | 0.160 (slow_cold) | 0.191 | 0.206 (fast_hot) | 0.191 | 0.160 | 0.206 | extracted cell |
| finder_insert_error | 10.0 % at most | 0.312 (tt) | 0.312 | 0.312 (tt) | 0.312 | 0.312 | 0.312 | extracted cell |
| vddi_rise | 200 to 1000 ns | 324 (fast_hot enable_pulse=0 restart=0) | 451, 451, 451, 451 | 666 (slow_cold enable_pulse=0 restart=0) | 451, 451, 451, 451 | 666, 666, 666, 666 | 324, 324, 324, 324 | schematic |
| short_enable_starts | 1.50 us at most | 0.564 (fast_hot enable_pulse=0 restart=0) | 0.897, 0.897, 0.897, 0.897 | 1.47 (slow_cold enable_pulse=0 restart=0) | 0.897, 0.897, 0.897, 0.897 | 1.47, 1.47, 1.47, 1.47 | 0.564, 0.564, 0.564, 0.564 | schematic |
| ready_once_header_on | 90.0 % at least | 93.4 (fast_hot enable_pulse=0 restart=0) | 99.3, 99.3, 99.3, 99.3 | 99.8 (slow_cold enable_pulse=0 restart=0) | 99.3, 99.3, 99.3, 99.3 | 99.8, 99.8, 99.8, 99.8 | 93.4, 93.4, 93.4, 93.4 | schematic |
| dark_after_boot | 1.00 at least | 1.00 (tt enable_pulse=0 restart=0) | 1.00, 1.00, 1.00, 1.00 | 1.00 (tt enable_pulse=0 restart=0) | 1.00, 1.00, 1.00, 1.00 | 1.00, 1.00, 1.00, 1.00 | 1.00, 1.00, 1.00, 1.00 | schematic |
| vddi_below_vdd_at_turn_off | 0 mV at most | -50.1 (fast_hot enable_pulse=0 restart=0) | -32.3, -0.899, -32.3, -0.899 | -0.899 (tt enable_pulse=0 restart=1) | -32.3, -0.899, -32.3, -0.899 | -26.2, -1.47, -26.2, -1.47 | -50.1, -8.16, -50.1, -8.16 | schematic |
| restart_starts | 1.50 us at most | 0.419 (fast_hot enable_pulse=1 restart=1) | 0.626, 0.626 | 0.930 (slow_cold enable_pulse=0 restart=1) | 0.626, 0.626 | 0.930, 0.930 | 0.419, 0.419 | schematic |
| controller_energy | 1.00 nJ at most | 0.920 | | 0.920 | worst of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, 5% derate; energy and leakage at the typical Liberty corner | | | routed controller, OpenSTA |
| id_read_tt | 0 at most | 0 (tt die 1) | 0, 0 | 0 (tt die 1) | 0, 0 | not a corner of this row | not a corner of this row | extracted array, other blocks schematic, controller in d_cosim |
| id_read | 0 at most | 0 (tt die 1) | 0, 0 | 0 (tt die 1) | 0, 0 | 0, 0 | 0, 0 | extracted array, other blocks schematic, controller in d_cosim |
| ones_fraction | 0.400 to 0.600 | 0.484 (tt die 2) | 0.531, 0.484 | 0.539 (fast_hot die 1) | 0.531, 0.484 | 0.531, 0.500 | 0.539, 0.484 | extracted array, other blocks schematic |
| corner_flips | 0.100 at most | 0 (slow_cold die 1) | none | 0.0469 (slow_cold die 2) | not a corner of this row | 0, 0.0469 | 0.00781, 0.0156 | extracted array, other blocks schematic |
| startup_time | 15.0 us at most | 4.90 (fast_hot die 1) | 5.20, 5.30 | 5.90 (slow_cold die 2) | 5.20, 5.30 | 5.70, 5.90 | 4.90, 4.95 | extracted array, other blocks schematic, controller in d_cosim |
| startup_energy | 0.500 nJ at most | 0.310 (tt die 2) | 0.310, 0.310 | 0.310 (tt die 1) | 0.310, 0.310 | not a corner of this row | not a corner of this row | extracted array, other blocks schematic, controller in d_cosim |
| standby_current | 200 nA at most | 28.8 (fast_hot) | none | 28.8 (fast_hot) | not a corner of this row | not a corner of this row | 28.8 | extracted array, other blocks schematic |
| masked_fraction | 0.150 at most | 0.000889 (slow_cold die 1) | 0.00438, 0.0256 | 0.0638 (fast_hot die 2) | 0.00438, 0.0256 | 0.000889, 0.0174 | 0.0131, 0.0638 | model, on offsets of the extracted array |
| model_agreement | 3.00 pp at most | 0.0974 (slow_cold die 1) | 0.155, 0.980 | 1.39 (fast_hot die 2) | 0.155, 0.980 | 0.0974, 0.513 | 0.301, 1.39 | model, on offsets of the extracted array |
| logic_bench | 0 at most | 0 | | 0 | logic simulation, no corner | | | RTL in Icarus |
| logic_reset | 0 at most | 0 | | 0 | logic simulation, no corner | | | RTL in Icarus |
| flow_violations | 0 at most | 0 | | 0 | worst of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, 5% derate; energy and leakage at the typical Liberty corner | | | routed controller, OpenSTA |
| flow_setup_slack | 0 ns at least | 12.7 | | 12.7 | worst of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, 5% derate; energy and leakage at the typical Liberty corner | | | routed controller, OpenSTA |
| flow_hold_slack | 0 ns at least | 0.110 | | 0.110 | worst of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, 5% derate; energy and leakage at the typical Liberty corner | | | routed controller, OpenSTA |
| corner_flips_stretch (stretch) | 0.0500 at most | 0 (slow_cold die 1) | none | 0.0469 (slow_cold die 2) | not a corner of this row | 0, 0.0469 | 0.00781, 0.0156 | extracted array, other blocks schematic |
| residual_error_stretch (stretch) | 0.0002 at most | 2.78e-15 (slow_cold die 1) | 3.48e-09, 9.86e-07 | 6.31e-05 (fast_hot die 2) | 3.48e-09, 9.86e-07 | 2.78e-15, 9.71e-07 | 1.92e-05, 6.31e-05 | model, on offsets of the extracted array |

Runs, under build/signoff/etaprint/ of CI pass on 53f23ae:

| Row | Runs |
|---|---|
| vddi_droop_at_release | spec/array_eval/fast_hot_sample_1, spec/array_eval/fast_hot_sample_2, spec/array_eval/slow_cold_sample_1, spec/array_eval/slow_cold_sample_2, spec/array_eval/tt_sample_1, spec/array_eval/tt_sample_2 |
| header_drop | spec/startup/fast_hot_sample_1, spec/startup/fast_hot_sample_2, spec/startup/slow_cold_sample_1, spec/startup/slow_cold_sample_2, spec/startup/tt_sample_1, spec/startup/tt_sample_2 |
| latch_noise | spec/noise/fast_hot, spec/noise/slow_cold, spec/noise/tt |
| noise_check | spec/noise_check/fast_hot, spec/noise_check/slow_cold, spec/noise_check/tt |
| cell_systematic_offset | spec/cell_offset/fast_hot, spec/cell_offset/slow_cold, spec/cell_offset/tt |
| finder_insert_error | spec/cell_offset/fast_hot, spec/cell_offset/slow_cold, spec/cell_offset/tt |
| vddi_rise | spec/power_control/fast_hot_enable_pulse_0_restart_0, spec/power_control/fast_hot_enable_pulse_0_restart_1, spec/power_control/fast_hot_enable_pulse_1_restart_0, spec/power_control/fast_hot_enable_pulse_1_restart_1, spec/power_control/slow_cold_enable_pulse_0_restart_0, spec/power_control/slow_cold_enable_pulse_0_restart_1, spec/power_control/slow_cold_enable_pulse_1_restart_0, spec/power_control/slow_cold_enable_pulse_1_restart_1, spec/power_control/tt_enable_pulse_0_restart_0, spec/power_control/tt_enable_pulse_0_restart_1, spec/power_control/tt_enable_pulse_1_restart_0, spec/power_control/tt_enable_pulse_1_restart_1 |
| short_enable_starts | spec/power_control/fast_hot_enable_pulse_0_restart_0, spec/power_control/fast_hot_enable_pulse_0_restart_1, spec/power_control/fast_hot_enable_pulse_1_restart_0, spec/power_control/fast_hot_enable_pulse_1_restart_1, spec/power_control/slow_cold_enable_pulse_0_restart_0, spec/power_control/slow_cold_enable_pulse_0_restart_1, spec/power_control/slow_cold_enable_pulse_1_restart_0, spec/power_control/slow_cold_enable_pulse_1_restart_1, spec/power_control/tt_enable_pulse_0_restart_0, spec/power_control/tt_enable_pulse_0_restart_1, spec/power_control/tt_enable_pulse_1_restart_0, spec/power_control/tt_enable_pulse_1_restart_1 |
| ready_once_header_on | spec/power_control/fast_hot_enable_pulse_0_restart_0, spec/power_control/fast_hot_enable_pulse_0_restart_1, spec/power_control/fast_hot_enable_pulse_1_restart_0, spec/power_control/fast_hot_enable_pulse_1_restart_1, spec/power_control/slow_cold_enable_pulse_0_restart_0, spec/power_control/slow_cold_enable_pulse_0_restart_1, spec/power_control/slow_cold_enable_pulse_1_restart_0, spec/power_control/slow_cold_enable_pulse_1_restart_1, spec/power_control/tt_enable_pulse_0_restart_0, spec/power_control/tt_enable_pulse_0_restart_1, spec/power_control/tt_enable_pulse_1_restart_0, spec/power_control/tt_enable_pulse_1_restart_1 |
| dark_after_boot | spec/power_control/fast_hot_enable_pulse_0_restart_0, spec/power_control/fast_hot_enable_pulse_0_restart_1, spec/power_control/fast_hot_enable_pulse_1_restart_0, spec/power_control/fast_hot_enable_pulse_1_restart_1, spec/power_control/slow_cold_enable_pulse_0_restart_0, spec/power_control/slow_cold_enable_pulse_0_restart_1, spec/power_control/slow_cold_enable_pulse_1_restart_0, spec/power_control/slow_cold_enable_pulse_1_restart_1, spec/power_control/tt_enable_pulse_0_restart_0, spec/power_control/tt_enable_pulse_0_restart_1, spec/power_control/tt_enable_pulse_1_restart_0, spec/power_control/tt_enable_pulse_1_restart_1 |
| vddi_below_vdd_at_turn_off | spec/power_control/fast_hot_enable_pulse_0_restart_0, spec/power_control/fast_hot_enable_pulse_0_restart_1, spec/power_control/fast_hot_enable_pulse_1_restart_0, spec/power_control/fast_hot_enable_pulse_1_restart_1, spec/power_control/slow_cold_enable_pulse_0_restart_0, spec/power_control/slow_cold_enable_pulse_0_restart_1, spec/power_control/slow_cold_enable_pulse_1_restart_0, spec/power_control/slow_cold_enable_pulse_1_restart_1, spec/power_control/tt_enable_pulse_0_restart_0, spec/power_control/tt_enable_pulse_0_restart_1, spec/power_control/tt_enable_pulse_1_restart_0, spec/power_control/tt_enable_pulse_1_restart_1 |
| restart_starts | spec/power_control/fast_hot_enable_pulse_0_restart_1, spec/power_control/fast_hot_enable_pulse_1_restart_1, spec/power_control/slow_cold_enable_pulse_0_restart_1, spec/power_control/slow_cold_enable_pulse_1_restart_1, spec/power_control/tt_enable_pulse_0_restart_1, spec/power_control/tt_enable_pulse_1_restart_1 |
| controller_energy | spec/flow/tt |
| id_read_tt | spec/startup/tt_sample_1, spec/startup/tt_sample_2 |
| id_read | spec/startup/fast_hot_sample_1, spec/startup/fast_hot_sample_2, spec/startup/slow_cold_sample_1, spec/startup/slow_cold_sample_2, spec/startup/tt_sample_1, spec/startup/tt_sample_2 |
| ones_fraction | spec/array_eval/fast_hot_sample_1, spec/array_eval/fast_hot_sample_2, spec/array_eval/slow_cold_sample_1, spec/array_eval/slow_cold_sample_2, spec/array_eval/tt_sample_1, spec/array_eval/tt_sample_2 |
| corner_flips | spec/corner_flips/fast_hot_sample_1, spec/corner_flips/fast_hot_sample_2, spec/corner_flips/slow_cold_sample_1, spec/corner_flips/slow_cold_sample_2 |
| startup_time | spec/startup/fast_hot_sample_1, spec/startup/fast_hot_sample_2, spec/startup/slow_cold_sample_1, spec/startup/slow_cold_sample_2, spec/startup/tt_sample_1, spec/startup/tt_sample_2 |
| startup_energy | spec/startup/tt_sample_1, spec/startup/tt_sample_2 |
| standby_current | spec/standby/fast_hot |
| masked_fraction | spec/model/fast_hot_sample_1, spec/model/fast_hot_sample_2, spec/model/slow_cold_sample_1, spec/model/slow_cold_sample_2, spec/model/tt_sample_1, spec/model/tt_sample_2 |
| model_agreement | spec/model/fast_hot_sample_1, spec/model/fast_hot_sample_2, spec/model/slow_cold_sample_1, spec/model/slow_cold_sample_2, spec/model/tt_sample_1, spec/model/tt_sample_2 |
| logic_bench | spec/logic_bench/tt |
| logic_reset | spec/logic_reset/tt |
| flow_violations | spec/flow/tt |
| flow_setup_slack | spec/flow/tt |
| flow_hold_slack | spec/flow/tt |
| corner_flips_stretch | spec/corner_flips/fast_hot_sample_1, spec/corner_flips/fast_hot_sample_2, spec/corner_flips/slow_cold_sample_1, spec/corner_flips/slow_cold_sample_2 |
| residual_error_stretch | spec/model/fast_hot_sample_1, spec/model/fast_hot_sample_2, spec/model/slow_cold_sample_1, spec/model/slow_cold_sample_2, spec/model/tt_sample_1, spec/model/tt_sample_2 |

### id_array

| Row | Limit | Min | Typ (tt) | Max | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|---|---|---|
| drawn_ones_fraction_corners | 0.400 to 0.600 | 0.453 (fast_hot die 1) | none | 0.500 (fast_hot die 2) | not a corner of this row | 0.484, 0.477 | 0.453, 0.500 | extracted array, other blocks schematic |
| drawn_systematic_offset | 1.00 mV at most | 0.156 (slow_cold) | 0.219 | 0.219 (tt) | 0.219 | 0.156 | 0.219 | extracted array, other blocks schematic |
| drawn_ones_fraction | 0.400 to 0.600 | 0.461 (tt die 1) | 0.461, 0.500 | 0.500 (tt die 2) | 0.461, 0.500 | not a corner of this row | not a corner of this row | extracted array, other blocks schematic |

Runs, under build/signoff/id_array/ of CI pass on 53f23ae:

| Row | Runs |
|---|---|
| drawn_ones_fraction_corners | spec/array_release/fast_hot_sample_1, spec/array_release/fast_hot_sample_2, spec/array_release/slow_cold_sample_1, spec/array_release/slow_cold_sample_2 |
| drawn_systematic_offset | spec/array_offset/fast_hot, spec/array_offset/slow_cold, spec/array_offset/tt |
| drawn_ones_fraction | spec/array_release/tt_sample_1, spec/array_release/tt_sample_2 |

### id_array_cc

| Row | Limit | Min | Typ (tt) | Max | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|---|---|---|
| cc_ones_fraction | 0.400 to 0.600 | 0.469 (tt die 1) | 0.469, 0.539 | 0.539 (tt die 2) | 0.469, 0.539 | 0.477, 0.539 | 0.469, 0.523 | extracted array, other blocks schematic |
| cc_corner_flips | 0.100 at most | 0 (fast_hot die 1) | none | 0.0391 (slow_cold die 1) | not a corner of this row | 0.0391, 0.0156 | 0, 0.0156 | extracted array, other blocks schematic |

Runs, under build/signoff/id_array_cc/ of CI pass on 53f23ae:

| Row | Runs |
|---|---|
| cc_ones_fraction | spec/array_release/fast_hot_sample_1, spec/array_release/fast_hot_sample_2, spec/array_release/slow_cold_sample_1, spec/array_release/slow_cold_sample_2, spec/array_release/tt_sample_1, spec/array_release/tt_sample_2 |
| cc_corner_flips | spec/array_flips/fast_hot_sample_1, spec/array_flips/fast_hot_sample_2, spec/array_flips/slow_cold_sample_1, spec/array_flips/slow_cold_sample_2 |
<!-- generated tables: end -->

## ID quality

The model gives each die's figures from the offset of every cell near balance, bisected in a copy of the
whole analog circuit at the corner and at typical, and from the latch noise, which .noise on one gate of the
extracted cell gives at each corner up to the gate's unity-gain frequency (0.71 to 1.41 mV for both gates,
an estimate). A cell at offset V reads wrong with probability p = Phi(-|V| / sigma_n). Its mask bit clears
with probability 1 - (1 - p)^7 - p^7, and it is kept wrong with probability p^7.

| figure | tt | slow_cold | fast_hot | from |
|---|---|---|---|---|
| masked fraction (limit 15%) | 0.4% / 2.6% | 0.1% / 1.7% | 1.3% / 6.4% | model |
| residual error of a kept bit (stretch 2e-4) | 3.5e-9 / 9.9e-7 | 2.8e-15 / 9.7e-7 | 1.9e-5 / 6.3e-5 | model |
| model flips against typical | 0.15% / 0.98% | 0.10% / 4.2% | 1.1% / 3.0% | model |
| transistor flips against typical, same die (corner_flips) | 0 / 0 | 0 / 4.7% | 0.8% / 1.6% | extracted array, no noise |
| dies whose 128 bits hold fewer than 40% or more than 60% ones | 2.7% | 2.7% | 2.7% | model |
| dies that flip more than 10% of their bits against typical | reference | 2.4e-33 / 7.5e-7 | 6.6e-11 / 3.5e-7 | model |

Two dies are given for each entry (die 1 / die 2), from the runs spec/model/CORNER_sample_1 and _2 of the
CI pass on 62a8e73. One seed draws the same die in the model's bench, in array_eval and in corner_flips, so
the transistor flips are corner_flips of that die. The ones fraction of a die scatters by 0.044 even with a
perfectly balanced cell, so about 2.7% of dies fall outside 0.40 to 0.60 by chance alone; the cell's
systematic offset (0.16 to 0.21 mV) hardly adds to that. The two dies simulated here lie at 0.48 to 0.54
(array_eval). The chance of a die past 10% flips takes each cell's change of offset as normal about the
common shift that the model measured, independent of its offset, and the 128 bits as independent.

The noise figures are estimates. ngspice has no periodic noise analysis and its devices are silent in
transient, so the transistor benches keep every bit, and the mask path was proved by the controller's
testbench on the model's probabilities. A seeded transient of one cell 1 mV from balance (the noise check)
erred 0.46 times as often as the model predicts at tt, 3.98 times as often at slow_cold and 0.73 times as
often at fast_hot. So at slow_cold the masked fraction and residual error above are low by a factor that
the check puts at about four in read-error probability, and the model's band is an open item.

## Energy, power and area

All from the CI pass on 62a8e73 (spec/startup, spec/standby and spec/flow), and the areas from its layouts.

| figure | value | from |
|---|---|---|
| energy per start-up, analog blocks, tt (limit 0.5 nJ) | 0.310 / 0.310 nJ | startup bench, VDD current less the controller's stand-in |
| energy per start-up, controller, typical Liberty | 0.920 nJ | stock flow, routed netlist's activity over one start-up |
| energy per start-up, whole IP, tt | about 1.23 nJ | sum of the two |
| standby current from VDD, fast_hot, domain dark (limit 200 nA) | 28.8 nA | standby bench |
| controller leakage while lit, typical / fast / slow Liberty | 0.36 / 0.73 / 1.77 uA | stock flow |
| array area, with its ring of dummies, buses at both ends and edge wiring | 5558 um2 (43.4 um2 a bit) | drawn layout |
| unit cell, drawn alone | 35.3 um2 (6.84 x 3.875 um in the array) | drawn layout |
| common-centroid array, the same | 12132 um2 (94.8 um2 a bit) | drawn layout |
| common-centroid unit cell, drawn alone | 74.3 um2 (8.76 x 6.965 um in the array) | drawn layout |
| controller | 34,664 um2 in 2,115 cells | stock flow |

The controller takes three quarters of the energy of a start-up, although its store is clocked only in the
cycles that write it. Only the arrays are drawn; the other analog blocks are schematics, so their area is
not given.

## Array variants

The IP takes either of two arrays with the same ports. The symmetric array mirrors its cell about the
centre line. The common-centroid array splits each device of the cross-coupled nMOS pair into two minimum
fingers placed as a cross-quad. Both give balanced IDs over 16 dies at tt (mean ones fraction 0.504 and
0.498, mean Hamming distance 63.8 and 64.2), and both meet their rows in their own configurations (the
common-centroid array's ones fraction 0.469 to 0.539 and corner flips 0 to 3.9% in the CI pass on 62a8e73). The
common-centroid array takes 118% more area a bit and 2.5 times the reset load, and the model masks up to
9.0% of its bits against 3.7%, so the symmetric array is the one the figures above describe. doc/tradeoff.md
gives the whole comparison.

## Plots

Each plot is generated by `python3 -m etaprint.datasheet` from the pass that the table names.

![Ones fraction and corner flips](plots/ones_and_flips.png)

![Masked fraction and model agreement](plots/model_by_corner.png)

![Offsets of die 1 at fast_hot against the latch noise](plots/offsets_and_noise.png)

![One start-up at tt](plots/startup_tt.png)

![The array](plots/id_array_layout.png)

![The unit cell](plots/id_cell_layout.png)

![The common-centroid unit cell](plots/id_cell_cc_layout.png)

## What is not covered

- Only the two arrays and their unit cells are drawn. The drivers, the power control and the clamps are
  simulated from their schematics with estimated wire loads, and the controller's layout comes from the
  stock flow, whose `make lvs` fails as installed and was not run.
- The latch noise is an estimate from .noise, and the transistor benches are noiseless. The noise check
  shows the model's band off at tt and slow_cold, and the density itself is not checked.
- The dies are two fixed mismatch draws. The model's offset sigma comes from the few cells of a die near
  balance (5 to 17) and scatters widely between corners. Full bisections of the schematic array at tt (design notes) gave 52.2 and 42.5 mV.
- The common-centroid cell misses the 5% design target for the share of the devices other than the pair on
  die 2 at fast_hot (5.55%, design notes).
- Ageing, and supply noise during the release, are not simulated.
