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

The figures below come from one CI pass on commit 7c5a40e (`.ci/run` in a fresh clone with an empty
HOME), whose `signoff run` ended SIGNOFF PASS on all three configurations: signoff/etaprint.toml (20 of 20
rows), signoff/id_array.toml and signoff/id_array_cc.toml. The array is simulated as its extracted layout
(Magic, capacitance only), cell_offset and the noise bench simulate the extracted unit cell, and every
other block is simulated as its schematic with estimated wire loads. signoff labels the rows of
signoff/etaprint.toml "on the schematic" because that configuration is of kind models. Die 1 and die 2 are
the fixed mismatch seeds 1 and 2, and a seed draws the same die at every corner. Corners are tt (1.2 V,
25 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 125 C). doc/datasheet.md gives every row at
every corner, with its runs and plots, from the same pass.

| row | limit | tt, die 1 / die 2 | slow_cold, die 1 / die 2 | fast_hot, die 1 / die 2 | status |
|---|---|---|---|---|---|
| whole ID read at typical (id_read_tt), read errors | 0 | 0 / 0 | | | met |
| read errors at every corner (id_read) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| enable to last valid word (startup_time) | 15 us at most | 5.10 / 5.20 us | 5.55 / 5.70 us | 4.80 / 4.85 us | met |
| energy per start-up of the analog blocks (startup_energy) | 0.5 nJ at most | 0.202 / 0.202 nJ | | | met |
| fraction of ones, extracted array (ones_fraction) | 0.40 to 0.60 | 0.531 / 0.492 | 0.531 / 0.500 | 0.539 / 0.477 | met |
| bits differing from typical, extracted array (corner_flips) | 10% at most, stretch 5% | reference | 0% / 3.9% | 0.8% / 1.6% | met, stretch met |
| powered-down supply current (standby_current) | 200 nA at most | | | 28.5 nA | met |
| masked fraction, model (masked_fraction) | 15% at most | 3.6% / 2.5% | 3.7% / 3.4% | 2.0% / 3.3% | met |
| model flips against the transistors (model_agreement) | 3 pp at most | 1.58 / 0.96 pp | 0.18 / 0.41 pp | 1.09 / 1.35 pp | met |
| residual error of a kept bit, model (stretch) | 2e-4 at most | 4.0e-5 / 9.9e-7 | 4.0e-5 / 2.1e-5 | 4.9e-7 / 2.1e-5 | met |
| controller testbench on the model's cells (logic_bench), failed checks | 0 | 0 | | | met |
| controller outputs unknown after reset, Icarus (logic_reset) | 0 | 0 | | | met |
| route violations, stock flow (flow_violations) | 0 | 0 | | | met |
| setup and hold slack over slow and fast, 5% derate (flow_setup_slack, flow_hold_slack) | 0 ns at least | 13.52 ns, 0.096 ns | | | met |
| latch noise, both gates, estimate (project row) | 2.5 mV at most | 1.65 mV | 1.50 mV | 1.74 mV | met |
| offset of the extracted unit cell without mismatch (project row) | 1 mV at most | 0.191 mV | 0.160 mV | 0.206 mV | met |
| offset finder's worst error on inserted offsets of +-5 and +-20 mV (project row) | 10% at most | 0.31% | 0.31% | 0.31% | met |

The drawn arrays have configurations of their own, whose benches drive the extracted array through the
schematic reset driver, row drivers, column buffers and header with its decap, and read its bits through
its ports (same pass):

| row | limit | tt, die 1 / die 2 | slow_cold, die 1 / die 2 | fast_hot, die 1 / die 2 | status |
|---|---|---|---|---|---|
| symmetric array, fraction of ones (drawn_ones_fraction, and our own row at the extreme corners) | 0.40 to 0.60 | 0.453 / 0.500 | 0.477 / 0.469 | 0.453 / 0.500 | met |
| symmetric array, largest systematic offset of an inner core cell without mismatch (project row) | 1 mV at most | 0.219 mV | 0.156 mV | 0.219 mV | met |
| common-centroid array, fraction of ones (cc_ones_fraction) | 0.40 to 0.60 | 0.477 / 0.539 | 0.500 / 0.547 | 0.477 / 0.523 | met |
| common-centroid array, bits differing from typical (cc_corner_flips) | 10% at most | reference | 7.0% / 0.8% | 0% / 1.6% | met |

The edge core cells of the symmetric array (columns 0 and 15) come out at 0.41 to 0.53 mV without
mismatch. Both configurations passed DRC and LVS, and the symmetric array's layout fault (a missing drain
contact) was caught by LVS. The symmetric array takes 5558 um2 (43.4 um2 a bit with its dummies, buses
and edge wiring, 6.84 x 3.875 um a cell) and the common-centroid array 12132 um2 (94.8 um2 a bit, 8.76 x
6.965 um a cell).

Every start-up run streamed words equal to the latch states of all seven evaluations, with every mask bit
set, since the transistors are noiseless. The mask path is proved instead by the controller's testbench, on
a stand-in array whose bits flip with the model's probabilities for die 1 at fast_hot
(tests/cases/stand_in_fast_hot_die1.txt, generated by `python3 -m etaprint.model export`). At tt the
transistors never flip, so model_agreement there is the model's noise share of the flips alone. The
model's transistor flips come from the plain array in the offset finder's bench, which draws the same die
as the bisection, so they differ from corner_flips, whose deck of the whole circuit draws other numbers for
the array.

The three planted faults of signoff/etaprint.toml were caught: the BLB clear device of the column buffer
drained onto BL (cell_systematic_offset), a reset driver with its output nMOS at 2.4 um for 24 um
(masked_fraction), and a word stream one row late (logic_bench). A missing drain contact in the array
failed LVS (signoff/id_array.toml).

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

The controller in the kit's stock OpenROAD flow (same pass, `flow/run.sh`):

| figure | value |
|---|---|
| cells, without fill and taps | 1,898 |
| cell area | 35,466 um2 |
| worst setup slack, slow / fast | 13.52 / 14.28 ns |
| worst hold slack, slow / fast | 0.30 / 0.096 ns |
| energy per start-up, typical Liberty, activity of the routed netlist over one start-up | 2.84 nJ |
| leakage while the domain is lit, typical / slow Liberty (125 C) | 0.38 / 1.87 uA |

So a whole start-up of the IP takes about 3.0 nJ, 0.20 nJ of it in the analog blocks (their row) and 2.84
nJ in the controller, whose 358 registers are clocked in every cycle. The flow's `make lvs` fails as
installed and is not run.

Each block's shortest bench has also been run at five crossings of the supply and temperature ranges
(`make crossings`, outside CI, on the design before the model was added). Every figure with a row met it;
the results are in doc/crossings.md.

The start-up bench also measures the falling-edge capture of col at the controller (same pass, the
smaller of the two dies):

| margin | tt | slow_cold | fast_hot |
|---|---|---|---|
| setup, col settled before the capture edge | 23.8 ns | 23.2 ns | 24.1 ns |
| hold, col unchanged after the capture edge | 0.71 ns | 1.04 ns | 0.58 ns |

The project's own rows on the power control, from the same pass, with a 1 us enable pulse and with enable
left high (both gave the same figures):

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| VDDI rise, 10 to 90% | 200 to 1000 ns | 412 ns | 622 ns | 294 ns |
| enable to ready | 1.5 us at most | 0.89 us | 1.46 us | 0.59 us |
| domain dark 5 us after done | yes | yes | yes | yes |

Every open item, with its reason, is listed in `signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | always-on 1.08 to 1.32 V and ground |
| clk | in | start-up clock, 20 MHz in the testbenches |
| rst_n | in | asynchronous reset of the controller and of the start-up request, active low |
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
the header gate down slowly through a Miller capacitor, so VDDI rises in 0.3 to 0.6 us at every corner. A
ready detector on the header gate raises ready only once the header is fully on, and ready releases the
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
the request, the header turns off, ready falls and the clamps force every host output low. An enable that is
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
    make read       # one start-up of the whole circuit at typical, then the eight words and masks of die 1
    make read ARRAY=cc  # the same with the common-centroid array in place of the symmetric one
    make test       # what CI runs: unit tests, then `signoff run` on every configuration in signoff/
    make memory     # the memory of the last evaluation at three corners (outside CI, about 3 CPU minutes)
    make crossings  # each block's shortest bench at five crossings into doc/crossings.md (outside CI, about 21 CPU minutes)
    make noisy-reads  # one cell read under seeded trrandom noise against the model (outside CI, about 8 CPU minutes)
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
configurations) are kept in the configurations alone. The times of startup, model, array_release,
array_flips and array_offset come from the CI pass on 7c5a40e, which shared the machine with outside runs
(the transient's CPU time, or cpu_s, or ngspice's analysis time), and the others from the CI pass on
a21736a: for the commands that print cpu_s that figure, and for the other benches the wall time of each
single-threaded run, from its folder's file times. The block benches come from `make crossings` on the
design before the model was added.

| testbench | what it runs | prints | time per run |
|---|---|---|---|
| startup | the whole circuit with the controller in d_cosim, 20 MHz clock, from power-up with rst_n asserted | read_errors, enable_to_valid_us, energy_nj, vddi_at_release_v, setup_margin_ns, hold_margin_ns, transient_cpu_min | 33.8 to 36.1 CPU min (all six runs, shared machine; 21.7 to 23.0 on a21736a) |
| array_eval | the whole analog circuit from the end of a reset (operating point), one release through the reset driver | ones_fraction, resolve_ps, latch_kick_v | 26 to 35 s |
| corner_flips | command: array_eval's deck at the corner and again at typical with the same seed | flip_fraction, resolve_ps | 58 to 75 s |
| standby | the whole circuit with the domain dark from 0 V, supply current averaged over 10 us of a transient | supply_na | 26 s (fast_hot) |
| cell_offset | command: the extracted unit cell without mismatch, its offset bisected through the offset finder, then four known offsets inserted and found again | systematic_mv, insert_error_pct, returned_*_mv, tau_ps | 37 to 38 CPU s |
| noise | command: .noise on the NOR gate that drives Q of the extracted cell, its loop opened at the trip point, integrated from 1/(3.5 us) to 1/(4 tau), tau from two releases of the same cell | noise_mv, gate_noise_uv, tau_ps, trip_v, lower_hz, upper_hz | 6 to 7 CPU s |
| model | command: the latch noise at the corner and at typical, each die's offsets bisected on the extracted array within four noise sigmas in one ngspice session a corner, the plain array in the same bench, and the model's equations | masked_fraction, flip_gap_pp, residual_error, offset_sigma_mv, noise_mv, ones_outside, copy_differs | 100 and 108 CPU s at tt, 197 to 210 CPU s at slow_cold and fast_hot |
| logic_bench | command: the controller's self-checking testbench in Icarus, seven start-ups on the stand-in array of die 1 at fast_hot | failures, checks, words, unstable_bits | about 1 s |
| logic_reset | command: the controller's reset test in Icarus | unknown_outputs, samples | about 1 s |
| flow | command: `flow/run.sh`, the controller through the stock OpenROAD flow on 2 threads, then OpenSTA at each corner alone and report_power at typical | route_violations, setup_slack_ns, hold_slack_ns, cell_count, area_um2, energy_pj, leakage_na | 317 CPU s |
| power_control | header, power_control and one clamp with a stand-in for the domain, a 1 us enable pulse and an enable left high | vddi_rise_ns, ready_us, dark_after_done | 8 to 11 s |
| array_release | a drawn array from the end of a reset through the schematic reset driver, row drivers, column buffers and header with its decap, one release, then every row read through its bit lines (signoff/id_array.toml, signoff/id_array_cc.toml) | ones_fraction, read_ps, rst_fall_ps, vddi_at_release_v, vddi_droop_mv | 168 to 244 CPU s |
| array_flips | command: array_release at the corner and again at typical with the same seed (signoff/id_array_cc.toml) | flip_fraction, ones_fraction_corner, ones_fraction_typical, read_ps, cpu_s | 314 to 380 CPU s |
| array_offset | command: every core cell of the drawn array bisected without mismatch under array_release's circuit, a 4 mV bracket at 1/16 mV (signoff/id_array.toml) | core_systematic_mv, edge_systematic_mv, column0_mean_mv to column15_mean_mv, beyond_bracket, cpu_s | 101 to 194 CPU s |
| reset_driver, row_driver, column_buffer | block benches, run by `make crossings` through bench/crossings.toml and not by CI | rst_fall_ps, latch_kick_v, rwl_settle_ns, read0_margin_v and more | 0.3 to 5.4 CPU min for five corners |
| id_cell, standby_blocks | block benches for design work, run by hand | | 5 s to 15 min |

The whole CI pass on 7c5a40e (`.ci/run` in a fresh clone with an empty HOME, 8 cores) took 3,340 s (55.7
min) of wall time against 45 minutes at most, and 267.7 CPU minutes (266.7 user, 1.1 system) against the
200 aimed at. Both figures miss, and both stand in `signoff/pending`. That pass shared the machine for most
of its length with two start-up runs of the common-centroid array and twelve model runs of the trade
study, ten to fourteen single-threaded processes on 8 cores, which lengthens the wall time and raises the
CPU time of every run through the shared caches, so an unshared pass is needed to tell how much of the
miss is the design's. `.ci/run` prints both figures on its last line but one: the CPU time is that of every
process the pass waited for, from the shell's own accounting. The whole circuit's configuration ran on 6
cores and the two drawn arrays' configurations one after the other on the other 2 (`make test`). The six
start-up runs took 33.8 to 36.1 CPU minutes each, against 21.7 to 23.0 on a21736a before the cell was
redrawn. The drawn arrays' configurations cost about 65 CPU minutes together, about 15 for the symmetric
array's release through the real drivers and its systematic offset, and about 41 for the common-centroid
array's releases and flips, against the 14 that the plan expected, because one release through the drivers
costs 168 to 244 CPU s where the plan budgets 1.5 minutes. Nothing has paid for them yet. The previous
pass, on cce675f before any of this, took 1,832 s and 169.0 CPU minutes.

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
