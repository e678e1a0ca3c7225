# Etaprint

Etaprint is a 128-bit die identifier for IHP SG13G2 that reads its bits out of transistor mismatch. An array of
8 x 16 cross-coupled NOR latches sits in a switched ID domain (VDDI) behind a thick-oxide pMOS header. At boot
a start-up controller lights the domain, releases every latch from reset at once seven times, reads all eight
rows after each release, and hands the host each 16-bit word with a mask of the bits on which all seven reads
agreed. The domain then goes dark again, and only the small always-on power control stays on VDD. The ID needs
no fuses and no trim, and the mask is the only correction.

```
      always-on VDD                     |  switched VDDI (dark except at boot)
                                        |
 enable -->+---------------+  hdr_gate  |  +--------------+
 rst_n --->| power_control |------------+->| power_header |==> VDDI, supply of every block below
           | request latch,|            |  +--------------+
           | ramp, ready   |--- ready --+---------------->+---------------------------+
           |               |<-- hold, done ---------------| start-up controller       |
 host <----| 37 output     |<-- word, mask, row, valid,  | (SystemVerilog, d_cosim)  |
 outputs   | clamps        |    busy ---+-----------------+--+---------+--------+-----+
           +---------------+            |           cell_rst |  row_sel|   pre_n|  ^ col[15:0]
                                        |                    v         v        v  |
                                        |           +--------------+ +------------+ +---------------+
                                        |           | reset_driver | | row_driver | | column_buffer |
                                        |           |              | | x8         | | x16           |
                                        |           +------+-------+ +-----+------+ +-------+-------+
                                        |                  | RST           | RWL[7:0]       | BL, BLB x16
                                        |                  v               v                v
                                        |           +-------------------------------------------------+
                                        |           | id_array: 8 x 16 id_cell in a ring of 52 dummies |
                                        |           +-------------------------------------------------+
```

## Results

The figures below come from the CI pass on commit 62a8e73 (`.ci/run` in a fresh clone with an empty HOME,
8 cores, nothing else running), except the start-up rows at slow_cold. There both runs reached the start-up
bench's 40-minute time-out at 5.9 of 6.5 us, so that pass ended SIGNOFF FAIL on signoff/etaprint.toml; its
two drawn-array configurations ended SIGNOFF PASS. The slow_cold start-up figures come from the CI pass on
53f23ae, which differs only in a 50-minute time-out and gave the same figures wherever both passes
ran. That pass ended SIGNOFF OPEN on signoff/etaprint.toml, with only the noise check and the slow-release
fault open (both listed in `signoff/pending`), and SIGNOFF PASS on both drawn-array configurations. The array is
simulated as its extracted layout (Magic, capacitance only), cell_offset and the noise benches simulate
the extracted unit cell, and every other block is simulated as its schematic with estimated wire loads.
signoff labels the rows of signoff/etaprint.toml "on the schematic" because that configuration is of kind
models. Die 1 and die 2 are the fixed mismatch seeds 1 and 2, and a seed draws the same die at every corner
and in every bench. Corners are tt (1.2 V, 25 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V,
125 C). doc/datasheet.md gives every row at every corner, with its runs and plots.

| row | limit | tt, die 1 / die 2 | slow_cold, die 1 / die 2 | fast_hot, die 1 / die 2 | status |
|---|---|---|---|---|---|
| whole ID read at typical (id_read_tt), read errors | 0 | 0 / 0 | | | met |
| read errors at every corner (id_read) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| enable to last valid word (startup_time) | 15 us at most | 5.20 / 5.30 us | 5.70 / 5.90 us | 4.90 / 4.95 us | met |
| energy per start-up of the analog blocks, controller's stand-in taken out (startup_energy) | 0.5 nJ at most | 0.310 / 0.310 nJ | | | met |
| fraction of ones, extracted array (ones_fraction) | 0.40 to 0.60 | 0.531 / 0.484 | 0.531 / 0.500 | 0.539 / 0.484 | met |
| bits differing from typical, extracted array (corner_flips) | 10% at most, stretch 5% | reference | 0% / 4.7% | 0.8% / 1.6% | met, stretch met on dies 1 and 2 (another die was seen over 5%) |
| powered-down supply current (standby_current) | 200 nA at most | | | 28.8 nA | met |
| masked fraction, model (masked_fraction) | 15% at most | 0.4% / 2.6% | 0.1% / 1.7% | 1.3% / 6.4% | met |
| model flips against corner_flips of the same die (model_agreement) | 3 pp at most | 0.15 / 0.98 pp | 0.10 / 0.51 pp | 0.30 / 1.39 pp | met |
| residual error of a kept bit, model (stretch) | 2e-4 at most | 3.5e-9 / 9.9e-7 | 2.8e-15 / 9.7e-7 | 1.9e-5 / 6.3e-5 | met |
| controller testbench on the model's cells (logic_bench), failed checks | 0 | 0 | | | met |
| controller outputs unknown after reset, Icarus (logic_reset) | 0 | 0 | | | met |
| route violations, stock flow (flow_violations) | 0 | 0 | | | met |
| setup and hold slack over the slow and fast Liberty corners, 5% derate (flow_setup_slack, flow_hold_slack) | 0 ns at least | 12.65 ns, 0.110 ns | | | met |
| controller energy a start-up, flow's report_power at typical (project row) | 1 nJ at most | 0.920 nJ | | | met |
| VDDI droop at the release, array_eval (project row) | 10% at most | 7.7 / 7.9% | 8.0 / 8.0% | 8.4 / 8.5% | met |
| average drop through the header over the evaluations (project row) | 3% at most | 1.59 / 1.59% | 2.70 / 2.69% | 1.80 / 1.80% | met |
| latch noise, both gates, band to the gate's unity-gain frequency, estimate (project row) | 2.5 mV at most | 1.04 mV | 0.71 mV | 1.41 mV | met |
| seeded noise check, differing reads over the model's read error (project row) | 0.65 to 1.5 | 0.46 | 3.98 | 0.73 | missed at tt and slow_cold, listed |
| offset of the extracted unit cell without mismatch (project row) | 1 mV at most | 0.191 mV | 0.160 mV | 0.206 mV | met |
| offset finder's worst error on inserted offsets of +-5 and +-20 mV (project row) | 10% at most | 0.31% | 0.31% | 0.31% | met |

The drawn arrays have configurations of their own, whose benches drive the extracted array through the
schematic reset driver, row drivers, column buffers and header with its decap, with the controller's
stand-in load and the wire loads, and read its bits through its ports (CI pass on 62a8e73). This bench is
another circuit than array_eval, so a seed draws another die there.

| row | limit | tt, die 1 / die 2 | slow_cold, die 1 / die 2 | fast_hot, die 1 / die 2 | status |
|---|---|---|---|---|---|
| symmetric array, fraction of ones (drawn_ones_fraction, and our own row at the extreme corners) | 0.40 to 0.60 | 0.461 / 0.500 | 0.484 / 0.477 | 0.453 / 0.500 | met |
| symmetric array, largest systematic offset of an inner core cell without mismatch (project row) | 1 mV at most | 0.219 mV | 0.156 mV | 0.219 mV | met |
| common-centroid array, fraction of ones (cc_ones_fraction) | 0.40 to 0.60 | 0.469 / 0.539 | 0.477 / 0.539 | 0.469 / 0.523 | met |
| common-centroid array, bits differing from typical (cc_corner_flips) | 10% at most | reference | 3.9% / 1.6% | 0% / 1.6% | met |

The edge core cells of the symmetric array (columns 0 and 15) come out at 0.41 to 0.53 mV without
mismatch. Both configurations passed DRC and LVS, and the symmetric array's layout fault (a missing drain
contact) was caught by LVS. The symmetric array takes 5558 um2 (43.4 um2 a bit with its dummies, buses
and edge wiring, 6.84 x 3.875 um a cell) and the common-centroid array 12132 um2 (94.8 um2 a bit, 8.76 x
6.965 um a cell).

Every start-up run streamed words equal to the latch states of all seven evaluations, with every mask bit
set, since the transistors are noiseless. The mask path is proved instead by the controller's testbench, on
a stand-in array whose bits flip with the model's probabilities for die 1 at fast_hot
(tests/cases/stand_in_fast_hot_die1.txt, generated by `python3 -m etaprint.model export`). At tt the
transistors never flip, so model_agreement there caps the model's noise share of the flips alone; the
model prints its noiseless flips and its noise share apart. The offset finder's bench is built at run time
from array_eval's deck, the whole analog circuit with the controller's load, so one seed draws the same die
in the finder, in array_eval and in corner_flips, and the model's transistor flips are array_eval's bits of
that die at the corner against typical.

The noise check reads one extracted cell 1 mV from balance 400 times with seeded white noise at the gate's
density floor, and compares the count of reads that differ with the model's read error through its own
band and path. It tests the band and the path, not the density itself, which comes from the kit's noise
models through .noise and which no row checks.

Two of the three planted faults of signoff/etaprint.toml were caught: the BLB clear device of the column
buffer drained onto BL (cell_systematic_offset) and a word stream one row late (logic_bench). The third, a
reset driver with its output nMOS at 2.4 um for 24 um, lowers the noise check's ratio at tt from 0.46 to
0.23, but that row misses without the fault too, so signoff cannot count the fault as caught, and it stands
in `signoff/pending`. A missing drain contact in the array failed LVS (signoff/id_array.toml).

### Two arrays

The IP takes either array, since both have the same ports: the symmetric array (id_array), whose cell is
mirrored about its centre line, and the common-centroid array (id_array_cc), whose cross-coupled nMOS pair
is split into two minimum fingers a device placed as a cross-quad. `make tradeoff` compares them
(doc/tradeoff.md, from runs on commits 80838e7 to 7c5a40e). Both give balanced, unique IDs over 16 dies at
tt (mean ones fraction 0.504 +- 0.009 and 0.498 +- 0.008, mean Hamming distance 63.8 and 64.2). The
common-centroid pair removes the pair's own lever arm of +-0.57 um, but the mirrored RST pMOS and the other
devices give both cells a lever arm of about +-4.5 um, so neither cell is less sensitive to a gradient.
The common-centroid array costs 118% more area a bit, 2.5 times the reset load and a higher masked
fraction (9.0% against 3.7% at slow_cold, model), so the symmetric array is the one we use.

One start-up of the whole circuit with the common-centroid array (`make read ARRAY=cc`, outside CI, on
7c5a40e while the machine was shared) read both dies at tt without error: read_errors 0 and 0,
enable_to_valid 5.10 and 5.20 us, energy 0.275 and 0.277 nJ, 38.1 and 39.6 CPU minutes a run.

The controller in the kit's stock OpenROAD flow (CI pass on 62a8e73, `flow/run.sh`):

| figure | value |
|---|---|
| cells, without fill and taps | 2,115 |
| cell area | 34,664 um2 |
| worst setup slack, slow / fast | 12.65 / 13.93 ns |
| worst hold slack, slow / fast | 0.335 / 0.110 ns |
| energy per start-up, typical Liberty, activity of the routed netlist over one start-up | 0.920 nJ |
| charge a cycle at 1.2 V, the same | 8.77 pC |
| leakage while the domain is lit, typical / fast / slow Liberty | 0.36 / 0.73 / 1.77 uA |

So a whole start-up of the IP takes about 1.23 nJ at tt, 0.31 nJ of it in the analog blocks (their row) and
0.92 nJ in the controller. The controller's store is clocked only in the cycles that write it, and its clock
tree is built of small buffers. The flow's `make lvs` fails as installed and is not run.

d_cosim draws no supply current, so every bench of the whole circuit, the offset finder's bench and the
drawn arrays' bench carry a stand-in for the controller on VDDI (spice/controller_load.spice): kit buffers on
the gated clock that charge a MIM capacitor at every rising edge, sized from the flow's 8.77 pC a cycle,
and an off thin-oxide nMOS that leaks like the controller (366 nA at tt). It is not the controller's own
current, only its charge a cycle and its leakage, all of it drawn at the rising edge. startup_energy leaves
the stand-in's charge out, since the flow reports the controller's energy.

Each block's shortest bench has also been run at five crossings of the supply and temperature ranges
(`make crossings`, outside CI, on commit f410e08, 81.9 CPU minutes). Every figure with a row met it but
one: VDDI at ready (ready_once_header_on, 90% of VDD at least) failed at slow_hot (ss, 1.08 V, 125 C) with
85.8% and at fast_hot_low (ff, 1.08 V, 125 C) with 83.9%, for both enable cases (doc/design_notes.md gives
the cause seen at fast_hot_low). The results are in doc/crossings.md.

The start-up bench also measures the falling-edge capture of col at the controller (CI pass on 62a8e73,
slow_cold from the pass on 53f23ae, the smaller of the two dies):

| margin | tt | slow_cold | fast_hot |
|---|---|---|---|
| setup, col settled before the capture edge | 23.8 ns | 23.0 ns | 24.1 ns |
| hold, col unchanged after the capture edge | 0.71 ns | 1.08 ns | 0.58 ns |

The project's own rows on the power control, from the CI pass on 62a8e73, on the header's decap, the
controller's load on its gated clock and 5 pF for the array, with a 1 us enable pulse and with enable left
high (both gave the same figures), and with a second enable 100 ns after done:

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| VDDI rise, 10 to 90% | 200 to 1000 ns | 451 ns | 666 ns | 324 ns |
| enable to ready | 1.5 us at most | 0.90 us | 1.47 us | 0.56 us |
| VDDI at ready (ready_once_header_on) | 90% of VDD at least | 99.3% | 99.8% | 93.4% |
| domain dark 5 us after done, also after a restart | yes | yes | yes | yes |
| highest VDDI above VDD after done, without / with a restart | 0 mV at most | -32.3 / -0.9 mV | -26.2 / -1.5 mV | -50.1 / -8.2 mV |
| second enable to ready (restart_starts) | 1.5 us at most | 0.63 us | 0.93 us | 0.42 us |

Every open item, with its reason, is listed in `signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | always-on 1.08 to 1.32 V and ground |
| clk | in | start-up clock, 20 MHz in the testbenches |
| rst_n | in | asynchronous reset of the controller and of the start-up request, active low. Hold it low until VDD is up, because the request has no power-on reset (with rst_n high at power-up the domain was seen to light with no enable). |
| enable | in | a rising edge requests one start-up |
| id_word[15:0] | out | one row of the identifier |
| id_mask[15:0] | out | 1 where all seven reads of that bit agreed |
| id_row[2:0] | out | the row being streamed |
| id_valid | out | high for one clock with each word, eight clocks in a row |
| busy | out | high from three clocks after ready until the last word has gone |

Every host output is held low by its clamp while the domain is dark. A host captures each word at the rising
clock edge that ends its cycle of id_valid.

## How it works

The host raises enable, and power_control latches the rising edge as a start-up request. Its ramp driver pulls
the header gate down slowly through a Miller capacitor, so VDDI rises 10 to 90% in 0.32 to 0.67 us over the corners. A
ready detector on the header gate raises ready once the header is on, and ready releases the
controller's reset. The controller holds the domain lit, waits eight cycles and runs seven evaluations of 10
cycles each:

| cycle | cell_rst | row_sel | pre_n | what happens |
|---|---|---|---|---|
| 0 | 1 | all rows, first half | 1 | every cell held at Q = QB = 0; the column buffers clear both bit lines, so both read stacks of every cell go to 0 V |
| 1 | 0 | none | 1, then 0 | release, every cell resolves to the sign of its own offset; the bit lines are precharged in the second half, once every cell has decided |
| 2 to 9 | 0 | row r, first half | 1, then 0 | read of row r: col is taken at the falling edge, where the row line drops and the precharge turns back on |

The falling-edge capture is the controller's one timing exception. The start-up bench measures its setup and
hold margins from the column inputs at the controller, and the controller's outputs follow each clock edge
by 200 ps in that bench, about a kit flop's clock-to-output time.

The first evaluation stores a reference word per row and sets every mask bit; each later read clears the mask
bits where it differs. The controller then streams the eight words, drops hold and raises done. Done clears
the request, the header turns off, ready falls and the clamps force every host output low. While the header
is off, a thick-oxide nMOS on VDDI, gated from power_control, discharges the domain. A new rising edge of
enable during the decay starts a new start-up. An enable that is
left high does not restart the domain; only its next rising edge does.

The bit comes from the cross-coupled nMOS pair, which is drawn at minimum area. The pull-up pMOS and the reset
devices are drawn large so that they add only a few percent of the offset variance, which keeps the make-up of
each cell's offset the same at every corner. Each read port loads Q and QB with an identical gate, and since
it is gate-only a read never disturbs the latch.

## Set-up and use

The tools come with the machine image: ngspice 45 with its Icarus bridge, Icarus Verilog, Magic, Netgen and
KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT`,
and `signoff`, the project's sign-off command. The Python measurements need numpy and scipy, the layout
script the klayout module, the datasheet's plots matplotlib, and the tests pytest; `.ci/run` installs them
from PyPI.

    make            # the controller for d_cosim and the GDS of both arrays and both unit cells (build/gds/)
    make read       # one start-up of dies 1 and 2 at typical, a line as each evaluation ends, then the words and masks of die 1
    make restart    # a second enable while VDDI decays after done, both IDs of dies 1 and 2 compared (outside CI, about 80 CPU minutes a die)
    make read ARRAY=cc  # the same with the common-centroid array in place of the symmetric one
    make test       # what CI runs: unit tests, then `signoff run` on every configuration in signoff/
    make memory     # the memory of the last evaluation at three corners (outside CI, about 3 CPU minutes)
    make crossings  # each block's shortest bench at five crossings into doc/crossings.md (outside CI, about 82 CPU minutes)
    make noisy-reads  # one cell read under seeded trrandom noise at the gate's density against the model (outside CI)
    make tradeoff   # the symmetric and common-centroid arrays compared, into doc/tradeoff.md (outside CI)
    make logic      # the controller's testbench on the hand-written stand-in cells, and its reset test
    make flow       # the controller through the kit's stock OpenROAD flow into build/flow (about 4 minutes)
    make datasheet PASS=build/signoff LABEL="..."  # the datasheet's tables and plots from a finished pass

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which
CI prints after each run.

## Testbenches

Each testbench is a plain ngspice deck in bench/, or a command that writes its own decks, and prints its
figures as `name = number`. The solver settings (trapezoidal integration, reltol of 1e-4, a 1 TOhm node
shunt and `set xtrtol=7` for the whole circuit, gear integration for the drawn arrays' own
configurations) are kept in the configurations alone. The times come from the CI pass on 62a8e73, on a
machine that ran nothing else: the transient's CPU time for startup, cpu_s for the commands that print
it, ngspice's analysis time for array_release, and for the other benches the wall time of each
single-threaded run from its folder's file times. The block benches come from `make crossings` on f410e08.

| testbench | what it runs | prints | time per run |
|---|---|---|---|
| startup | the whole circuit with the controller in d_cosim and its stand-in load, 20 MHz clock, from power-up with rst_n asserted; `restart=1` adds a second enable 100 ns after done | read_errors, enable_to_valid_us, energy_nj, load_energy_nj, header_drop_pct, vddi_droop_pct, vddi_at_release_v, setup_margin_ns, hold_margin_ns, transient_cpu_min, and with a restart restart_bits_differ and restart_same_id | 38.5 to 39.4 CPU min at tt and fast_hot (pass on 62a8e73), 39.2 to 40.0 at slow_cold (pass on 53f23ae, shared with a niced run) |
| array_eval | the whole analog circuit with the controller's stand-in load from the end of a reset (operating point), one release 300 ps after a rising clock edge | ones_fraction, resolve_ps, latch_kick_v, vddi_droop_pct | 39 to 44 s |
| corner_flips | command: array_eval's deck at the corner and again at typical with the same seed | flip_fraction, resolve_ps | 85 to 87 s |
| standby | the whole circuit with the domain dark from 0 V, supply current averaged over 10 us of a transient | supply_na | 26 s (fast_hot) |
| cell_offset | command: the extracted unit cell without mismatch, its offset bisected through the offset finder, then four known offsets inserted and found again | systematic_mv, insert_error_pct, returned_*_mv, tau_ps | 52 to 54 CPU s |
| noise | command: .noise on the NOR gate that drives Q of the extracted cell, its loop opened at the trip point, integrated from 1/(3.5 us) to the gate's unity-gain frequency | noise_mv, gate_noise_uv, unity_gain_hz, tau_ps, trip_v, gain, lower_hz | 7.6 to 9.3 CPU s |
| noise_check | command: the extracted cell 1 mV from balance, released 400 times in one deck with seeded white noise at the gate's density floor held for a quarter of tau, against the model's read error | ratio, reads, differing_reads, expected_differing, model_read_error, floor_nv, step_ps, tau_ps, unity_gain_hz | 255 to 349 CPU s |
| model | command: the latch noise at the corner and at typical, each die's offsets bisected within four noise sigmas in the finder's copy of array_eval's circuit, array_eval's bits at the corner and at typical, and the model's equations | masked_fraction, flip_gap_pp, residual_error, noiseless_flip_pct, noise_flip_share_pp, dies_over_flip_limit, ones_outside, copy_differs, copy_agrees | 226 and 239 CPU s at tt, 407 to 535 CPU s at slow_cold and fast_hot |
| logic_bench | command: the controller's self-checking testbench in Icarus, seven start-ups on the stand-in array of die 1 at fast_hot | failures, checks, words, unstable_bits | about 1 s |
| logic_reset | command: the controller's reset test in Icarus | unknown_outputs, samples | about 1 s |
| flow | command: `flow/run.sh`, the controller through the stock OpenROAD flow on 2 threads, then OpenSTA at each corner alone and report_power at typical | route_violations, setup_slack_ns, hold_slack_ns, cell_count, area_um2, energy_nj, charge_per_cycle_pc, leakage_na | 645 CPU s |
| power_control | header, power_control and one clamp with the header's decap, the controller's load and 5 pF for the array, a 1 us enable pulse or an enable left high, with and without a restart | vddi_rise_ns, ready_us, vddi_at_ready_pct, dark_after_done, vddi_over_vdd_mv, restart_ready_us | 108 s, 189 s with a restart |
| array_release | a drawn array from the end of a reset through the schematic reset driver, row drivers, column buffers and header with its decap and the controller's stand-in load, one release, then every row read through its bit lines (signoff/id_array.toml, signoff/id_array_cc.toml) | ones_fraction, read_ps, rst_fall_ps, vddi_at_release_v, vddi_droop_mv | 173 to 447 CPU s |
| array_flips | command: array_release at the corner and again at typical with the same seed (signoff/id_array_cc.toml) | flip_fraction, ones_fraction_corner, ones_fraction_typical, read_ps, cpu_s | 413 to 465 CPU s |
| array_offset | command: every core cell of the drawn array bisected without mismatch under array_release's circuit, a 4 mV bracket at 1/16 mV (signoff/id_array.toml) | core_systematic_mv, edge_systematic_mv, column0_mean_mv to column15_mean_mv, beyond_bracket, cpu_s | 272 to 491 CPU s |
| reset_driver, row_driver, column_buffer | block benches, run by `make crossings` through bench/crossings.toml and not by CI | rst_fall_ps, latch_kick_v, rwl_settle_ns, read0_margin_v and more | 0.6 to 12.2 CPU min for five corners |
| id_cell, standby_blocks | block benches for design work, run by hand | | 5 s to 15 min |

The plan's budget for a CI pass is 45 minutes of wall time on 8 cores, and 200 CPU minutes in all are
aimed at. `.ci/run` prints both on its last line but one; the CPU time is that of every process the pass
waited for, from the shell's own accounting. The whole circuit's configuration runs on 6 cores and the two
drawn arrays' configurations one after the other on the other 2 (`make test`).

The CI pass on 62a8e73, with nothing else on the machine, took 4,641 s (77 min) of wall time and 446.5 CPU
minutes (445.0 user, 1.5 system), including the two slow_cold start-up runs that ran 40 minutes each into
their time-out. Its whole-circuit configuration spent 3,456 s in its rows, most of it waiting on the six
start-up runs (38.5 to 39.4 CPU minutes at tt and fast_hot against 35 at most a run), and 1,059 s in its
planted faults, nearly all of it the slow-release fault rerunning the noise check at three corners, though
that row misses without the fault. The drawn arrays' configurations took 1,294 s and 1,534 s in their rows.
The CI pass on 53f23ae took 4,356 s (73 min) of wall time and 435.6 CPU minutes (434.3 user, 1.3 system), with `make
restart` running at the lowest priority beside it for its first 33 minutes. Both passes miss both figures, and both stand in
`signoff/pending`.

The last CI pass, on e9f6ff8, ran on a machine whose benches ran 25 to 35% slower than the one above and
took 5,974 s (100 min) of wall time and 598.1 CPU minutes (595.8 user, 2.2 system), about three times
the 200 CPU minutes within which a 2-core machine can land a pass. It failed: one release of the
symmetric array at slow_cold reached its bench's 10-minute time-out (signoff/id_array.toml SIGNOFF FAIL;
signoff/etaprint.toml SIGNOFF OPEN with listed items alone; signoff/id_array_cc.toml SIGNOFF PASS). The
time-outs now stand at about twice the longest run seen on that machine, and no whole pass has run with
them; doc/design_notes.md ("Start-up runs on a slower machine") gives both failed passes on that
machine.

With the controller's stand-in load a start-up run takes 22,400 to 23,000 time points, against 15,300 to
16,100 in the pass on 7c5a40e before it, and nothing has paid for that. The noise check costs about 15 CPU minutes a
pass at three corners, and its fault about 17 minutes of wall time. The power_control bench gave back
about 10 CPU minutes by sharing four runs a corner among its rows, where it ran six, and the model's fault
no longer reruns the model bench (about 16 CPU minutes), but these pay for less than half of the noise
check and its fault. The previous unshared pass, on cce675f before the drawn arrays' configurations, took
1,832 s and 169.0 CPU minutes.

## Files

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block (both cells and both arrays among them), and `etaprint_analog.spice`, which connects them with the kit cells that meet the controller's pins |
| layout/ | the klayout.db script that draws both arrays and their unit cells from one set of rules and one placement; `make` writes build/gds/id_array.gds, id_cell.gds, id_array_cc.gds and id_cell_cc.gds |
| rtl/ | the start-up controller and its d_cosim wrapper |
| tb/ | the controller's self-checking testbench with its stand-in array, and its reset test, both for Icarus |
| flow/ | the controller's configuration, constraints and script for the kit's stock OpenROAD flow |
| bench/ | the testbenches, plain ngspice decks |
| etaprint/ | measurements that turn waveforms into figures, the offset finder, the latch noise bench, the model and the datasheet's generator |
| signoff/ | the three configurations, the locked limits and the list of open items |
| tests/ | unit tests of the measurements, their input cases and the planted faults |
| doc/ | the datasheet with its generated plots, the design review, the design notes, the crossings and the trade study of the two arrays |
