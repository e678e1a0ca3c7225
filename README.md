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

RESULTS_TABLE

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
controller's reset. The controller holds the domain lit, waits eight cycles and runs seven evaluations of 20
cycles each:

| cycles | cell_rst | row_sel | pre_n | what happens |
|---|---|---|---|---|
| 0 | 1 | all rows | 0 | every cell held at Q = QB = 0, both read stacks preset from the precharged bit lines |
| 1 | 1 | none | 0 | reset |
| 2 to 3 | 0 | none | 0 | release, every cell resolves to the sign of its own offset |
| 4, 6, ... 18 | 0 | none | 0 | precharge |
| 5, 7, ... 19 | 0 | row r | 1 | read of row r, taken at the edge that ends the cycle |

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

BENCH_TABLE

## Files

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and `etaprint_analog.spice`, which connects them with the kit cells that meet the controller's pins |
| rtl/ | the start-up controller and its d_cosim wrapper |
| bench/ | the testbenches, plain ngspice decks |
| etaprint/ | measurements that turn waveforms into figures |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | unit tests of the measurements, their input cases and the planted faults |
| doc/ | the design review and the design notes |
