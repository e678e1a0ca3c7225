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

The figures below come from one CI pass, `signoff run signoff/etaprint.toml` on commit ff05e2a, which
ended SIGNOFF FAIL on the rows id_read and startup_time (see the note under the table). Every block was
simulated as its schematic (the kit's transistors, estimated wire loads, no layout yet). Die 1 and die 2 are
the fixed mismatch seeds 1 and 2, and a seed draws the same die at every corner. Corners are tt (1.2 V, 25 C),
slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 125 C).

| row | limit | tt, die 1 / die 2 | slow_cold, die 1 / die 2 | fast_hot, die 1 / die 2 | status |
|---|---|---|---|---|---|
| whole ID read at typical (id_read_tt), read errors | 0 | 0 / 0 | | | met |
| read errors at every corner (id_read) | 0 | 0 / 0 | 0 / 0 (*) | 0 (*) / no figure | open: die 2 at fast_hot stops at 8.5 us |
| enable to last valid word (startup_time) | 15 us at most | 8.65 / 8.70 us | 9.05 / 9.25 us | 8.35 us / no figure | open: same run |
| energy per start-up from VDD (startup_energy) | 0.5 nJ at most | 0.219 / 0.219 nJ | | | met |
| fraction of ones (array_eval) | 0.40 to 0.60 | 0.469 / 0.430 | 0.477 / 0.453 | 0.492 / 0.422 | met on the schematic |
| bits differing from typical (corner_flips) | 10% at most | reference | 5.5% / 7.0% | 3.9% / 7.0% | met on the schematic; stretch 5% missed |
| powered-down supply current (standby) | 200 nA at most | | | 28.4 nA | met |
| masked fraction, model | 15% at most | | | | pending: the model is not built |
| model flips against the transistors | 3 pp | | | | pending: the model is not built |

(*) In that pass the start-up script miscounted the clock edges inside the word strobe at slow_cold and
fast_hot and gave no read figure. These read errors were taken from the same pass's waveforms with the
corrected script of the following commit; the run itself shows them as errors. The energy figure integrates
the whole VDD current, so it also holds power_control's bias and is an upper bound of the share drawn
through the header. Every mask bit was set in every start-up that finished, and the words streamed were
equal to the latch states after each of the seven evaluations. The planted fault (a short reset device in
the cell) drove the ones fraction to 0 and was caught.

The specification holds the ones fraction and the corner flips on the extracted array, so both stay open
until the drawn array's own configuration runs them. The project's own rows on the power control, from the
same pass, with a 1 us enable pulse and with enable left high (both gave the same figures):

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
| busy | out | high from ready until the last word has gone |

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
| 1 | 0 | none | 0 | release, every cell resolves to the sign of its own offset while the bit lines are precharged |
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

The tools come with the machine image: ngspice 45 with its Icarus bridge, Icarus Verilog, the IHP SG13G2 kit in
`$PDK_ROOT`, and `signoff`, the project's sign-off command. The Python measurements need numpy and scipy,
and the tests need pytest; `.ci/run` installs them from PyPI.

    make read     # one start-up of the whole circuit at typical, then the eight words and masks of die 1
    make test     # what CI runs: unit tests, then `signoff run` on every configuration in signoff/

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which
CI prints after each run.

## Testbenches

Each testbench is a plain ngspice deck in bench/, or a command that writes its own decks, and prints its
figures as `name = number`. The CPU times below are per run, one ngspice thread each, on this machine. The
start-up times come from the CI pass on ff05e2a. The others come from `signoff sim signoff/etaprint.toml BENCH
--corner CORNER` runs made while the design was built, at the corner named in the table, and the block benches'
times from their stand-alone runs.

| testbench | what it runs | prints | CPU per run |
|---|---|---|---|
| startup | the whole circuit with the controller in d_cosim, 20 MHz clock, from power-up with rst_n asserted | read_errors, enable_to_valid_us, energy_nj, vddi_at_release_v, header_gate_after_done_v | 83 to 93 min |
| array_eval | the whole analog circuit lit through the header, one release through the reset driver | ones_fraction, resolve_ps, vddi_at_release_v | 4.0 to 4.4 min (fast_hot, tt) |
| corner_flips | command: array_eval's deck at the corner and again at typical with the same seed | flip_fraction, resolve_ps | 9.5 min (slow_cold) |
| standby | the whole circuit with the domain dark from 0 V, supply current averaged over 10 us of a transient | supply_na | 2.4 min (fast_hot) |
| power_control | header, power_control and one clamp with a stand-in for the domain, a 1 us enable pulse and an enable left high | vddi_rise_ns, ready_us, dark_after_done | 20 s |
| id_cell, reset_driver, row_driver, column_buffer, standby_blocks | block benches for design work, run by hand and not by signoff | | 5 s to 15 min |

A whole CI pass (`.ci/run` in a fresh clone, 8 cores) took 97 min on commit ff05e2a, far over the 30 minutes aimed at. The start-up runs dominate it: signoff
starts all six at once, and each takes 83 to 93 min of CPU. The planted fault adds about 4 min.

## Files

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and `etaprint_analog.spice`, which connects them with the kit cells that meet the controller's pins |
| layout/ | the klayout.db script that draws the array; `make` writes build/gds/id_array.gds |
| rtl/ | the start-up controller and its d_cosim wrapper |
| bench/ | the testbenches, plain ngspice decks |
| etaprint/ | measurements that turn waveforms into figures, and the offset finder |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | unit tests of the measurements, their input cases and the planted faults |
| doc/ | the design review and the design notes |
