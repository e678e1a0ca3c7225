# Design notes

Failures met while the design was built, each with its cause and the fix that the design now carries.

## Controller outputs never reached the analog side

The start-up bench ran its whole sequence in Icarus, yet every controller output stayed at 0 V in ngspice.
The d_cosim wrapper had one output vector of 49 bits, and ngspice's Icarus bridge passed no change of a port
wider than 32 bits (a 32-bit port in the same deck worked). The wrapper now has three output ports of 17, 16
and 16 bits.

## The controller skipped phases

With 200 ps clock edges the controller advanced two phases on some clock edges, so the read of a row and its
precharge slid against the row lines. The input bridge had an unknown band between 0.4 and 0.6 of the supply,
and Verilog counts both 0 to x and x to 1 as rising edges, so any time point that landed inside the band gave a
second edge. The input bridge now switches at half the supply with no unknown band.

## The start-up bench hung after the last evaluation

The same 49-bit output port made ngspice stall at the first clock edge of the word stream, where 35 outputs
change at once. It went away with the split output ports.

## Operating point of the dark domain

Every bench with the whole IP failed its operating point (gmin and source stepping), and ngspice fell back to
a transient operating point that took 90 s of CPU and left the latches wherever it stopped. The dark domain
is a large net of off devices with no path to either rail. The benches now start from power-up (uic) with
VDDI at 0 V and the header gate at the supply, which is the state the specification starts them in.

## Decks overrode the corner's temperature and seed

The first decks carried `.temp 25` and `.option seed=1` for stand-alone runs. signoff writes its corner
header ahead of the deck and ngspice keeps the last `.temp`, so every corner ran at 25 C and both dies drew
the same seed. The decks that signoff runs no longer set either.

## Bit-line names collided at the top level

The domain-side net of the busy output was named BUSY, the same as the host port, so the host pin was driven
straight from the dark domain and the clamp's output fought the buffer. The domain-side nets of the host
outputs are now DOM_*.

## Timestep too small while the domain lit at slow_cold

The array bench at slow_cold stopped at 1.17 us, while VDDI rose, with "timestep too small" on VDDI. At
-40 C the off devices of the half-lit domain leave nodes with almost no conductance to anything, and Newton's
matrix goes singular. Smaller gmin steps and a looser reltol did not help; trapezoidal integration and a
1 TOhm shunt on every node (rshunt) both did. The configuration sets rshunt=1e12 for every simulation, which
draws at most 1.3 pA a node.

## Order of the cell's pull-up stack

With the RST pMOS at VDDI and the cross-coupled pMOS below it, the node between them kept the gate voltage
of the reset phase, and the bisected offset came out about twice the pair's VT difference. With a long
cross-coupled pMOS at VDDI, that pMOS decided the bit instead of the nMOS pair, which alone then gave only
9 mV. The cell now has a wide, short cross-coupled pMOS at VDDI, working as a switch in triode, and a long
RST pMOS below it that sets the charging current.

## Offset shares of the first cell

Bisecting 24 cells of one die at tt, with mismatch on one device group at a time, gave 33.6 mV for the nMOS
pair alone and 39.4 mV for all devices. The RST pMOS adds 2.8% of the pair's variance, the cross-coupled
pMOS 2.2%, the reset nMOS 0.8% and the read port 0.2%, about 6% in all against the design target of 5%. Each
share carries about 30% of sampling error, and the shares were not measured at slow_cold or fast_hot. The next
step is more area on both pMOS.

## Reset line load

The first estimate of 31 fF of RST gate a cell was too high, and it counted all 180 cells, while the 52
dummies hold RST at VDDI and load the line with nothing. A charge run (the schematic array at tt without
mismatch, RST driven from a 0.3 ns ramp, build/rstload) draws 15.5 fF a core cell on a fall with the first
RST pMOS of 0.5 x 1.6 um and 24.1 fF with the present 0.7 x 2.24 um, so the line carries 3.1 pF of cells
plus its wire. That is about 4.4 pJ per evaluation and 31 pJ per start-up, 11 pJ of it added by the larger
pMOS, against the 25 pJ that the energy budget gave the reset line, its driver and the preset. The start-up
energy stays far under its limit.

## Timestep too small in the start-up bench at typical

With the analog default of trtol kept (ngspice lowers it to 1 whenever XSPICE devices are present) and the
1 TOhm node shunt, the start-up bench stopped at 0.57 us, as VDDI began to rise, with "timestep too small"
and no node named. Either change alone ran past 0.8 us, and KLU in place of the sparse solver made no
difference. The bench now runs with ngspice's trtol of 1, which cost about a third more CPU over the ramp.

## A looser reltol left a latch undecided

With reltol=1e-3 instead of 1e-4 the array bench ran twice as fast, but at typical one latch had not
resolved 30 ns after the release, where every latch resolves within about 1 ns at 1e-4. Newton's tolerance
then exceeds the push that the smallest offsets give, so every bench keeps reltol=1e-4.

## Waveforms at typical

Read from the CI pass on commit ff05e2a: array_eval at tt for die 1 (seed 1), and startup at tt for die 2
(seed 2), the first start-up run of that pass to finish.

- RST falls from 90 to 10% in 87 ps at the array. Its edge kicks Q and QB of every cell to about -0.3 V
  through the gate overlap of the reset nMOS and the long RST pMOS. Both nodes then rise together, reach about
  0.3 V at 0.4 ns, split from about 0.6 ns, and are resolved (one node above 0.95 V, the other near 0 V) by
  1.2 ns. The kick is common to both nodes, but -0.3 V is not far from forward-biasing the drain junctions,
  so a slower RST edge is worth trying when the cell is next revised.
- VDDI droops from 1.200 V to 1.108 V (7.7%) while all cells resolve and is back within 1 mV 20 ns later,
  inside the 10% that the domain decoupling was sized for.
- In the start-up of die 2, ready rises 0.84 us after enable, and VDDI stands at 1.1998 V when the first
  evaluation releases the array. The header gate is back at the supply 0.2 us after done, with enable still
  high, so the domain goes dark.
- A bit line through precharge and read (column 0): BL0 stays at the supply through reset and resolve. In a
  read of a 1 it falls to 0 V within the cycle, and in a read of a 0 it floats about 30 mV above VDDI, pushed
  there by the row line's edge through the access device. BLB0 does the opposite, as the cell's QB says.
- The eight streamed words equal the latch states after every one of the seven evaluations, and every mask
  bit is set (read_errors = 0).

## Timestep too small in an output clamp at fast_hot

The start-up of die 2 at fast_hot stopped at 8.5 us, at the first word of the stream, with "timestep too
small" on the NAND node of the clamp of id_word2 (thick-oxide devices at 125 C). Not fixed yet: the row
stays open until the clamp, or the solver settings of the start-up bench, run through at every corner.

## The read check counted nine words

In the CI pass on ff05e2a the start-up script refused the runs at slow_cold and fast_hot: it found nine
clock edges inside the word strobe. The waveforms are written on a 10 ns grid, so the interpolated rise of
id_valid can land before the clock edge that launched it, and that edge was counted as a capture. The
window now starts half a period after the strobe rises, and a unit test reads a strobe that crosses early.

## Rows 1 to 7 were never read

The first one-cycle controller made each row pulse from one rising-edge flop for the read and its
falling-edge copy. In consecutive read cycles both stayed high, so only row 0 was ever raised. An Icarus
run of the controller alone showed it. Each row now has its own pair of flops, and the output pulse is the
AND of the rising-edge flop and the inverse of its falling-edge copy. A row is never read in two cycles in
a row, so only one flop moves at each edge and the outputs cannot glitch.

## The array bench's operating point found the dark domain

The array benches now start from an operating point in the state that the end of a reset leaves. With
nodesets on the header gate and VDDI, gmin stepping failed and source stepping converged to the dark
solution of the header loop (VDDI at 0.4 mV, ready low). The header gate and VDDI are now held lit while the
operating point is solved (.ic without uic), and dynamic gmin stepping then converges in the lit state. The
post scripts refuse any run whose log shows a transient operating point.

## A 10 ps print step set the array bench's time step

`tran 10p 55n` caps ngspice's internal step at the print step, so one release took 5,500 time points and
4 min of CPU. With `tran 20p 45n 0 1n` the release of die 1 at tt took 204 accepted points and 23 s, and gave
the same 128 bits.

## The release kicked Q and QB to -0.63 V at fast_hot

With the reset driver's output pull-down at 96 um, RST fell in under 0.1 ns at fast_hot. The channel charge
of every reset device went onto Q and QB, which both dropped to -0.63 V, past the turn-on of the drain
junctions at 125 C, and VDDI drooped by 10%. We cut the pull-down to 24 um. RST now falls in about 0.3 ns at
fast_hot and 0.42 ns at slow_cold, the kick is -0.31 V at fast_hot and -0.29 V at slow_cold, and the droop
is under 9%. The slower edge also lowered the corner flips of the two dies (slow_cold 3.9 and 6.3%, fast_hot
2.3 and 3.9%, against 5.5 and 7.0%, 3.9 and 7.0% before). The plan's 200 ps fall at slow_cold is given up for
this, and the reset devices' share of the offset is to be measured with the slower edge.

## Time points of the start-up bench

A run to 2.6 us of die 1 at tt, with the one-cycle read, took 882 s of CPU and 10,839 accepted time points
with ngspice's trtol of 1, which it forces wherever XSPICE devices are present. `set xtrtol=7` gave 538 s and
5,975 points, and trapezoidal integration with it 444 s and 4,755 points. The clock edges and the bridges'
ramps are breakpoints, after which ngspice restarts at a tenth of the edge, so an idle cycle still costs
about 48 points and a read or a reset about 145. A clock squared from a sine by kit inverters, which has no
breakpoints, stopped with "timestep too small" while VDDI rose, and 200 ps ramps on the output bridge saved
nothing.

## Timestep too small with the larger truncation tolerance

With gear integration and xtrtol=7, die 2 at tt stopped at 3.0022 us, as the controller raised every row
line and the cell reset at once. The same run passed that point with 200 ps bridge ramps, without the node
shunt, or with trapezoidal integration. With trapezoidal integration both dies passed at tt and fast_hot,
but at slow_cold both stopped at about 0.94 us while VDDI rose through half the supply, with or without the
shunt and with either integration method. With trtol of 1 they ran through. The cells were then out of
reset while the domain ramped, so 180 latches resolved at a supply near their threshold. The controller
now holds cell_rst from its own reset on, and releases the cells only to resolve and be read. The clock to
the controller is also held low until ready, by a kit AND gate in place of the clock buffer.

## A near-balanced cell at fast_hot

In the start-up of die 2 at fast_hot on the extracted array (run before the CI pass of commit 84ac09c,
with the same settings), cell r4c0 read 1 in evaluations 1 and 4 and 0 in the other five, so id_read
counted 6 errors and the controller cleared that mask bit. It is the die's slowest cell to resolve at tt
and at fast_hot (1.41 ns against a median of 0.84 ns), which puts it within about 0.1 mV of balance. The
memory budget of the read port is 0.1 mV, so a cell that close can go either way until the memory run
separates the read port's memory from the solver's tolerance. The row stays open with this as its first
attempt.

## Start-up waveforms at slow_cold

Read from the start-up of die 1 at slow_cold on the extracted array (10 ns grid) and from array_eval at
slow_cold (20 ps grid), both from the run named above.

- Enable rises at 0.2 us and ready at 1.39 us. The dark domain floats at about 0.25 V before the header
  turns on, and VDDI is at 1.0797 V when the first evaluation releases the array at 1.905 us.
- RST falls from 90 to 10% in 436 ps at slow_cold (323 ps at tt and fast_hot). Q and QB of every cell are
  kicked to -0.275 V and rise together, and VDDI droops from 1.080 to 0.989 V (8.4%) at the release.
- In a one-cycle read of a 1 (column 0, Q = 1), BL0 falls to 0 V within the first half of the cycle, while
  BLB0 floats down from 1.080 to about 1.0 V. Both are back at the supply by the first sample after the falling
  edge (10 ns), where the precharge turns on. During reset both bit lines sit at 0 V, as the clear holds them.
- The capture margins of col at the controller were 23.2 ns (setup) and 1.04 ns (hold) at slow_cold, and
  0.61 ns hold at fast_hot, where it is shortest.

## `make read` named a module that did not exist

The read target called etaprint.read_words, which the package never had. It now runs the start-up check
itself (etaprint.startup), which prints the eight words and masks of the run.

## Memory of the last evaluation

`make memory` forces one cell without mismatch to 1 and then to 0 with 100 mV test sources for one
evaluation, then bisects its offset again through the controller's reset and preset sequence (real row
driver, column buffer and reset driver). The shift was 0.0000 mV at tt, slow_cold and fast_hot, at a
resolution of 2 uV, in 186 s of CPU for all three (run on the design of commit 84ac09c). With the precharge
moved to the second half of the resolve cycle (below) the run gave 0.0000 mV at all three corners again. With the row
preset taken out of the same run, the shift was 11.9 mV at tt, so the run does see memory. The run covers one
cell and not the whole array.

## Offset shares of the present cell

Bisected with the offset finder on the schematic array, trapezoidal integration, each die once with
mismatch on every device and once on the cross-coupled nMOS pair alone, with the same draws (the finder
sets the other devices back to nominal after parsing, because mm_ok=0 moves every later device onto other
random numbers). The share is the variance of each cell's difference over the offset variance, and each
share carries about 12% of sampling error. These dies come from a bench without the header, the power
control and the clamps, so they are not the two dies of the CI pass.

| die, corner | offset sigma | pair alone | share of the other devices |
|---|---|---|---|
| 1, tt | 49.60 mV | 49.51 mV | 3.78% |
| 1, slow_cold | 40.02 mV | 39.72 mV | 4.26% |
| 1, fast_hot | 49.23 mV | 49.04 mV | 4.03% |
| 2, tt | 40.29 mV | 40.29 mV | 5.28% |
| 2, slow_cold | 32.46 mV | 32.43 mV | 5.78% |
| 2, fast_hot | 39.89 mV | 39.78 mV | 5.51% |

At tt the RST pMOS gives 2.5 and 2.7% on dies 1 and 2, the cross-coupled pMOS 1.0 and 1.8%, the reset nMOS
0.4 and 0.6% and the read port under 0.1%. So die 2 misses the 5% design target at every corner. Every
offset scales by about 0.80 from tt to slow_cold and 0.99 to fast_hot, and what remains after the scaling is
0.06 to 0.09 of the offset sigma. Widening the cross-coupled pMOS to 2 um raised its own share to 3.0%,
because its gain in the regeneration grew faster than its mismatch fell. A RST pMOS of 0.7 x 2.24 um
(1.57 um2, the same W/L) brought the shares to 1.7 to 3.0% on both dies at every corner, on a copy of the
cell. It slowed the RST fall at tt from about 280 to 440 ps in that copy, and it was adopted later with the
redrawn cell (see RST pMOS at 0.7 x 2.24 um).

## Offsets move with the integration method

Between gear and trapezoidal integration each cell's bisected offset moved by 0.29 mV rms (0.69 mV at most)
on die 2 at tt, while a bisection repeats to about 1 uV within one setting. A cell within a few tenths of a
millivolt of balance can therefore be decided by the solver, which is the likelier cause of the near-balanced
cell at fast_hot than the read port's memory.

## Systematic offset of the drawn array

With mismatch off, the finder on the extracted array gave +0.33 mV in the inner cells and up to +0.86 mV in
the edge columns 0 and 15 at tt (slow_cold +0.29 and +0.71 mV, fast_hot +0.34 and +0.86 mV). This is inside
1 mV. The cell_offset row now bisects the extracted unit cell, see below.

## The precharge at the release decided a near-balanced cell

The second attempt on the near-balanced cell of die 2 at fast_hot showed that the solver was not the cause.
A hand run of the array deck with seven releases and no reads in between, on the same extracted die, read
r4c0 as 1 in all seven, at reltol 1e-4, at 1e-5 and with a 0.2 ns step limit. The start-up deck of that
die, run again with r4c0 and the bit lines written at every time point, gave two kinds of evaluation.
In evaluations 1 and 4 RST crossed mid-supply 25 ps later than in the other five, and the cell went the
other way. The cause was the precharge: pre_n fell on the same clock edge as cell_rst, so 32 bit lines
charged from VDDI while every latch decided. VDDI fell from 1.319 to 1.199 V within 0.75 ns of the release,
and the exact timing of that edge then picked the side of a cell within about 0.1 mV of balance.

The controller now keeps the precharge off for the first half of the resolve cycle, through a falling-edge
copy of cell_rst, so only one flop moves at each edge and pre_n cannot glitch. The bit lines charge 25 ns
after the release, long after the slowest cell has decided (2.3 ns at the crossings). The offset finder, the
memory run and the array decks follow the same sequence. In the same hand start-up of die 2 at fast_hot,
VDDI stood at 1.272 V at each release and dipped to 1.209 V, r4c0 read 1 in all seven evaluations, the
read errors fell from 6 to 0 and the transient took 19.9 instead of 24.5 CPU minutes. In the CI pass on
84a6a1a every start-up run read 0 errors, at every corner on both dies, in 23.4 to 24.1 CPU minutes.
The same pass read 7 of 128 bits of die 1 differently at fast_hot than at typical (5.5%, against 4.7%
before), so the 5% stretch of corner_flips is missed there; the row's 10% holds.

## The unit cell drawn alone

cell_offset and the finder's insert check run on the unit cell extracted from its own layout, which the
array script writes as build/gds/id_cell.gds. Drawn alone, the cell first failed M1.a at the ends of its
edge shields, which stopped at the cell edge while the rail ran on. The shields now run to the rail's edge.
The cell also needs the NWell (NW.c, NW.e) and the tap pSD (pSD.c1) that its neighbours give it in the
array. It passes DRC and LVS (12 devices, 6 ports) in signoff/id_array.toml.

Its systematic offset is 0.32 to 0.40 mV at the three corners, against about 0.005 mV on the schematic.
The extraction gives Q 0.247 fF to VDDI and 0.321 fF to VSS, and QB 0.370 and 0.199 fF, with nearly equal
totals. That asymmetry is the likely cause, from the point-symmetric crossing of Q and QB, but it has not
been checked by moving the wires.

## The first circuit fault moved to the column buffer

The planted fault used to shorten a reset device in spice/id_cell.spice. Once the unit cell is simulated
from its layout that patch no longer reaches any bench and would only break LVS, so it was removed. The
fault is now a copy slip in the column buffer, a block that stays a schematic: the BLB clear device
drains onto BL, so BLB is never cleared in reset. The extracted cell's offset moves to 6.12 mV at tt and
4.32 mV at fast_hot (0.70 mV at slow_cold), and cell_systematic_offset catches it. A `signoff run --only
faults` starts a clean pass of the whole spec group, start-up included, so the catch was checked by running
cell_offset on a patched copy of the tree.

## Block decks at the crossings

The block decks in bench/ set their own `.temp` and supply, which overrode the corner, and signoff refused
the run. They no longer set either. The reset driver's deck probed hierarchical names that the flat
extracted array does not have, and now probes the flat ones (xr0c0_q).

## RST pMOS at 0.7 x 2.24 um

The non-pair devices gave 5.3 to 5.8% of the offset variance on die 2, over the design target of 5%. We now
draw the RST pMOS at 0.7 x 2.24 um (1.57 um2, the same W/L as before, so the charging current and the
release do not change). It adds 8.6 fF of RST load a core cell, 1.1 pF over the 128 cells and about 11 pJ a
start-up (see the reset line load), and it needed the cell redrawn, which the symmetric crossing needed
anyway. The offset finder on the schematic array with the new cell, each die bisected with mismatch on
every device and on the pair alone (`python3 -m etaprint.offset_finder find` and `share`, build/shares),
gives:

| die, corner | offset sigma | pair alone | share of the other devices |
|---|---|---|---|
| 1, tt | 52.16 mV | 52.36 mV | 1.73% |
| 1, slow_cold | 42.39 mV | 42.53 mV | 1.76% |
| 1, fast_hot | 49.35 mV | 49.45 mV | 2.16% |
| 2, tt | 42.46 mV | 42.81 mV | 2.70% |
| 2, slow_cold | 34.70 mV | 34.71 mV | 2.23% |
| 2, fast_hot | 40.06 mV | 40.17 mV | 2.98% |

So both dies meet the 5% target at every corner. These dies come from the finder's own bench, without the
header, the power control and the clamps, so they are not the two dies of the CI pass. The twelve finds took
80 CPU minutes.

## The model's plain array was another die

The first cut of the model ran its plain arrays through array_eval's deck of the whole analog circuit and
compared their flips with flips from offsets bisected in the offset finder's bench. On die 1 at tt, 62 of
128 cells read differently in the two. A seed draws the same die only for the same netlist in the same
device order, and the two benches order their devices differently, so they were two dies. The model now
releases the plain extracted array in the finder's own bench, without test sources, which draws the same
die as the bisection. Its bits equal the signs of the bisected offsets in every cell of both dies at all
three corners (copy_differs = 0). Failing the bench on a difference was tried: with the slow-release fault
planted, two cells of die 1 at fast_hot that lay a bracket (10 mV there) or more from balance read
differently in the copy and the plain array, the runs were voided and the fault was not caught. The count
is printed instead, and any difference reaches model_agreement through the transistor flips.

## Cost of the model bench

One release of the extracted array in the finder's bench took 33 s at tt, 9 s of it reading and expanding
the netlist, and a full bisection from +-256 mV to 0.25 mV takes eleven. That would have put the model near
10 CPU minutes a run and its fault past the CI budget. These changes bring it to about 1.7 CPU minutes at
tt and 3 at the other corners:
- The bisection runs in one ngspice process in pipe mode, which reads the circuit once and alters the test
  sources between transients (offset_finder.Session).
- The step limit of those releases is 1 ns in place of 0.2 ns, with the finder's retry at half the step.
  On die 1 at tt a full bisection moved by 0.04 mV rms and one 0.25 mV step at most. That bisection of
  all 128 cells gave an offset sigma of 36.5 mV and a mean of +5.7 mV. Steps of 2 and 4 ns
  saved only 5%, because the truncation error sets most steps.
- Each offset is bisected only within four latch-noise sigmas of zero, in three halvings, so it comes in a
  bracket of half a sigma. Every equation of the model is averaged over the bracket, where the offset is
  equally likely to lie. Taken at the bracket's middle, the residual error came out 30% low on synthetic
  dies (40 dies of 128 cells at 40 mV and 1.9 mV), because p^7 is so steep. The last point tried lies 3.5
  sigmas out, where a read errs less than once in 4,000, and a cell beyond it is kept by its side alone.
  The offset sigma is fitted to the brackets, open ones included, and scatters by a third or more, since
  only 10 to 20 cells of a die have closed brackets.
- At slow_cold and fast_hot the typical bisection starts from the plain typical release, which is the
  same circuit at zero. The run at tt checks that decision against the bench copy for the same die.
## Latch noise

.noise on the NOR gate that drives Q, with its QB-gated devices moved onto a port of their own, at the
gate's trip point, integrated from 1/(3.5 us) to 1/(4 tau) and taken twice for both gates. On the extracted
cell without mismatch this gives 1.88 mV at tt, 1.23 mV at slow_cold and 1.92 mV at fast_hot, all estimates.
Most of it lies in the top third of the band, where the gate's own gain has fallen below one, so the figure
grows almost in step with 1/tau. The white floor of the density times the band would give 1.06, 0.77 and
1.72 mV. The lower limit hardly matters: less than 2% of the variance lies below 10 MHz.

## The model's fault

A slip in the reset driver moves the model. With the output nMOS at 2.4 um for 24 um, RST falls in 2.4 ns
at tt, and the time constant taken from two releases near balance drops from 83 to 20 ps. The gate's own
unity-gain frequency from .noise (1.85 GHz at tt, 1/(2 pi f) = 86 ps) is untouched by the slip, so the 20 ps
is not a regeneration time constant but the timing of the slow edge, and the model's noise band, tied to
tau, widens fourfold. The model then estimates 8.24 mV of latch noise and masks about 22% of the bits at tt,
so masked_fraction catches the slip, but through an estimate that the slip has made wrong rather than a
latch that has become noisier. A check of tau against the gate's unity-gain frequency would flag the same
slip more directly; it is not built. A pMOS pull-down in the reset driver's output stage was tried first:
it leaves RST near 0.4 V and no cell resolves at all, which voids the run instead of failing a row.

## Noisy reads against the model

`make noisy-reads` holds the schematic cell without mismatch one latch-noise sigma (2.16 mV at tt, from the
noise bench on the schematic cell) from balance on the side of a one, adds Gaussian noise of that sigma
from a seeded trrandom source in series with the finder's test source, and reads it seven times in each of
40 seeds. The model gives a read error of 0.159 and a masked chance of 0.70 for that cell.

| noise changes every | wrong reads | 95% interval | groups of seven not all equal |
|---|---|---|---|
| 2 tau (152 ps) | 7 of 280, 0.025 | 0.010 to 0.051 | 7 of 40 |
| 20 tau (1.5 ns) | 35 of 280, 0.125 | 0.089 to 0.170 | 24 of 40 |

With noise that holds still through the decision the reads follow the model's equation (0.159 lies inside
the interval). With noise that changes every two time constants, the band that the noise bench integrates,
the cell errs six times less often: the latch averages its input over the release edge and the first
time constants of the regeneration, longer than 2 tau, so it sees about half the noise sigma. This is a
miss of the model's noise band against the transient. Its sign makes the model's latch noise, masked
fraction and residual error upper estimates, but it works against model_agreement, whose gap holds the
noise's share of the flips (see below). The band is kept as the design review defines it, and the
comparison stays here, a miss recorded.

## model_agreement at typical is the noise's share

At tt the transistors never flip, since the corner is typical, so flip_gap_pp there is the model's noise
share of the flips alone, about 0.45 sigma_n / sigma_offset. Through the model's own equations, 3,000
synthetic dies a case (offsets of 36, 40 and 50 mV sigma, noise 1.88 mV) miss the 3 pp row 20, 11 and 4%
of the time, and the two dies of the CI pass give 2.3 and 1.5 pp. The row is met on these dies, but a change that draws other dies (a resized cell or a redrawn
layout) can miss it by chance. The noisy-reads comparison above suggests that the estimate is about twice
the noise that the latch sees, which would halve the gap. The figure follows the model's definition of
flips, a noisy read at each side, as the plan gives it.

## The controller in the stock flow

The controller synthesises to 1,898 kit cells (35,466 um2 of cells) on IHP SG13G2, not the few hundred
that the plan expected: it holds 358 registers with asynchronous reset, 256 of them the reference and
agreement store. At 55% utilisation it routes without a violation on a die of 283 um, with 13.5 ns of
setup slack and 0.096 ns of hold slack over the slow and fast corners with a 5% derate. The worst hold is
the removal check of ready into the reset synchroniser, which the flow repairs to its 0.1 ns margin.
Detailed routing took 6.7 CPU minutes with the platform's layer adjustment of 0.05 and about 2 with 0.65,
all clean, so the configuration uses 0.65.

With activity from a simulation of the routed netlist over one start-up, the controller draws 0.65 mW at
typical, 2.84 nJ a start-up, about fifteen times the analog blocks' 0.18 nJ. Two thirds of it is the
registers and a quarter the clock tree, because every register is clocked in every cycle. Gating the
clock of the store row by row is the obvious lever, but the platform lists the kit's clock-gating cells
as cells not to use, so the store's clocks are now built from plain OR cells (next section). Its
leakage while the domain is lit is 0.38 uA at typical and 1.9 uA at the slow Liberty's 125 C; the domain
is dark between start-ups, so none of it counts in standby.

## A store written only when needed

Each store row now has its own clocks, `clk | ~enable`, built from plain OR cells. The enables come from
rising-edge flops and change only while clk is high, which the OR masks, so the gated clocks cannot glitch.
A row's agreement clock falls only at the falling edge of a cycle that reads that row (seven times a
start-up), and its reference clock only in the first evaluation (once). The store captures col directly at
that falling edge, so the sample register is gone, and the store has no reset because the first evaluation
writes every bit before the stream reads any. The array is released at the rising edge that starts the
resolve cycle, at which no store flop moves.

The first flow run of this store failed in Yosys's `check -assert`, because the unpacked store arrays
were inferred as memories ($mem_v2) that the flow cannot map. Declared as packed arrays, they map to
flops. The flow (`signoff sim signoff/etaprint.toml flow` on the branch's commit 62f701a) then gave 1.063
nJ a start-up against 2.844 nJ before, 31,300 um2 in 1,591 cells, no route violation, setup slack 13.07
ns and hold slack 0.115 ns (fast corner, 5% derate), and leakage of 358 nA at typical. That first attempt
misses the 1 nJ aimed at by 6%, so the store's energy stays an open item.

### Energy of the store, attempts

Per-instance power of the first attempt (1.063 nJ, 243 uW over the 4.37 us start-up at typical) showed
where the energy went. The 256 store flops drew 57 uW although each is clocked at most seven times,
because col reached all eight rows' data pins and 128 compare gates (xnor and a21o, another 34 uW) and
moves in every cycle of an evaluation. The clock tree drew 59 uW, built of buf_8 alone, with a tree of its
own for each of the 16 gated clocks. Each flop on the free-running clock costs about 1.1 uW.

| Attempt | Change | Flow result |
|---|---|---|
| 1 | store clocked only when written | 1.063 nJ, 10.13 pC a cycle, 1,591 cells |
| 2 | col gated into each row by its read_rise | the routed netlist streamed one wrong mask, no figure |
| 3 | store clocks opened at the falling edge before the read | 1.035 nJ, 9.859 pC a cycle, 2,118 cells |
| 4 | clock trees from buf_2 and buf_4 | 0.920 nJ, 8.768 pC a cycle, 2,115 cells |

Attempts 2 to 4 are `signoff sim signoff/etaprint.toml flow --out build/flow_try` on this branch. In
attempt 2 the gate-level start-up gave row 5 the mask 5b4a where ffff was due, the complement of its word,
so row 5 had been written a second time with col at 0. The cause was a race, present in attempt 1 too.
A store clock's enable (read_rise) rose at the same rising edge at which the gated clock closes, so it had
to arrive after the inverted clock at the gating cell. On the routed netlists that margin was 0.06 ns
(attempt 1) and 0.000 ns (attempt 2) at the slow corner, for row 5 in both. The timer's inferred clock-gating
check pairs the enable with the clock edge one cycle earlier and reported about 50 ns of slack, so the flow
never flagged it.

The fix in attempt 3 opens a row's clocks at the falling edge that ends the previous read (read_late of
the row before, or resolve_late before row 0) and closes them with read_rise at the rising edge that ends
the row's own read. The first falling edge keeps the row as it is (the store holds its value unless
read_rise is set), and the second captures col. An enable that rises at a falling edge can at worst
delay or shorten that first edge, and one that falls at a rising edge can only end a clock pulse early, so
neither race can add a write. The remaining inferred gating checks, on id_valid into the word registers'
clock and first_evaluation into the reference clocks, leave as little as 0.06 ns (fast corner). Those enables rise only while
the other term already holds the clock, or fall at a closing edge, so a race there cannot add an edge either.
The extra keep edge doubles the store's clock pulses, and together with the gated col the store fell from
57 to 38 uW.

Attempt 4 lets the tree builder use buf_2 and buf_4 only, which cut the clock power from 67 to 41 uW. The
flow then gave 0.920 nJ a start-up, 8.768 pC a 20 MHz cycle at 1.2 V, 34,664 um2, no route violation, setup
slack 12.65 and 13.93 ns and hold slack 0.335 and 0.110 ns (slow and fast, 5% derate), and leakage of 361,
727 and 1,770 nA at typical, fast and slow. The flow reported 480 CPU s for that run (588 s for attempt 3).
The controller's stand-in load on VDDI is still sized from attempt 1's 10.13 pC.

### Progress of a start-up

The co-simulation wrapper prints a line as each evaluation ends (where cell_rst rises again after a
release) and when id_valid falls after the last word, and `make read` prints those lines from both dies'
run logs as they grow. The first try on a plain-ngspice copy of the start-up bench ran to 1.95 us and
printed nothing, because the first release comes at 1.55 us and its evaluation ends at 2.00 us. A run to
2.1 us printed `evaluation 1 of 7 done at 2.00 us`, but in the middle of a log line, after ngspice's
progress counter, which ends each step with a bare carriage return. The follower splits the logs at
carriage returns before it looks for the lines. `make read` on commit 0365f76 then printed all seven
evaluations and the last word for both dies as they came (the last word at 5.40 and 5.50 us), in 40
minutes of wall time, with 2,362 and 2,393 s of transient. Die 1 read back with no error and no masked
bit, with the controller's load still sized at 10.13 pC a cycle.

## A crossing of Q and QB with the same rail beside both runs

The first drawn cell crossed Q and QB point-symmetrically, with the VSS bar beside Q's run and the VDDI
bar beside QB's, so an inner cell's Q had 308.6 aF to VSS and 247.5 aF to VDDI and QB 185.7 and 371.3 aF.
The release droops VDDI by about 65 mV, and that swap turned the droop into an offset toward ones. With
the first release bench through the real drivers, every core cell bisected without mismatch gave a largest
systematic offset of 0.875 mV at tt, 0.72 mV at slow_cold and 1.09 mV at fast_hot, over the 1 mV row, and
1.1 to 1.6 mV in the edge columns. The crossing now lies between two VSS bars, the upper one joined to the
pair's source bar by Metal2 up the centre line. Extracted, an inner cell's Q has 431.6 aF to VSS and 226.3
aF to VDDI, and QB 421.3 and 237.3 aF, about 10 aF apart on each rail. Half of what is left is the n-well,
which lies under QB's run and not under Q's. Raising the well edge by 0.3 um halved it in a scratch
extraction but cost about 8% of the cell height, so it was not kept. The same bench now gives 0.16 to 0.22
mV over the inner cells and 0.41 to 0.53 mV in the edge columns (columns 0 and 15; rows 0 and 7 read like
inner cells).

## Rails fed from both ends, and what an rc extraction shows

The Metal1 rails (0.22 um) run the width of the array. They were fed from buses on the left alone and are
now fed from a second pair of buses on the right as well, joined to the left ones at the top (VSS in
Metal2, VDDI in Metal3). The feed costs about 7% of the array's area.

An "rc" extraction of the array takes 12 to 13 s, not the minutes feared, but as drawn it cannot show the
rails' resistance. The kit's Magic rules leave the diffusion sheet resistance commented out, so the tap
strip under each rail, contacted every 0.5 um, extracts as a 0 ohm conductor in parallel with the rail.
Port to rail then reads 17 to 30 ohm before the change and 8 to 10 ohm after, set by the bus vias (9 ohm a
cut) and flat across the columns. With the tap contacts left out of scratch copies of the GDS, Magic's own
rc extraction gives the metal alone (ohm from the port, over the six VSS and five VDDI rails):

| rail | column 0 | column 7 | column 15 |
|---|---|---|---|
| VSS, fed from the left | 18.5 to 29.7 | 38.0 to 49.2 | 60.2 to 71.4 |
| VSS, fed from both ends | 12.4 to 15.2 | 22.6 to 24.4 | 18.9 to 19.2 |
| VDDI, fed from the left | 24.2 to 31.0 | 43.6 to 50.5 | 65.9 to 72.7 |
| VDDI, fed from both ends | 13.2 to 15.6 | 23.2 to 24.7 | 19.4 to 19.6 |

So the far column is now within about 5 ohm of the near one, and the middle of the array, about 24 ohm
out, is the rail itself. A Metal2 or Metal4 strap over the rails would be the next step. signoff's own
flow stops at LVS on the scratch copies because their substrate is untied, so these figures come from
Magic alone and the common-centroid array's rails were not extracted.

## The cell grew with the RST pMOS

The RST pMOS of 0.7 x 2.24 um widened the cell from 5.56 to 6.84 um at the same 3.875 um height. The
array, with the buses at both ends, went from 4252 to 5558 um2 (43.4 um2 a bit with its dummies, buses and
edge wiring), and the unit cell drawn alone from 29.6 to 35.3 um2. Its extracted RST load is 26.5 fF a core
cell with the wire.

## The drawn arrays' release through the real drivers

array_release now drives the drawn array through the schematic reset driver, row drivers, column buffers
and header with its decap, from bench sources through 1 kOhm into the kit buffers on VDDI, with the header
gate held on through 10 kOhm (power_control's snap stack measures 9.6 to 11.4 kOhm across the corners).
Two things failed on the way. Listed as cells of the drawn configuration, the drivers made signoff judge
the rows on blocks without a layout, and the first cc_ones_fraction run failed for it. The drivers' schematics
are now included by the deck's shared body, so the rows judge the extracted array. The flips command read
its typical run at the corner's supply from SIGNOFF_VDD and failed at fast_hot ("BL 0.988 V and BLB 1.217 V
do not split"). Each run is now read at its own supply.

The real edge is slower than the plan assumed. RST falls from 90 to 10% in 493 to 711 ps at the array
(both arrays, three corners), against the 280 to 440 ps of the earlier estimate and the 200 ps at slow_cold
of the plan's sizing intent, and VDDI droops by 63 to 65 mV at the release. One release now costs about 2
to 3 CPU minutes on a loaded machine, four fifths of its time points in the eight reads, against the 1.5
minutes of the plan's budget. Trapezoidal integration gave the same bits on die 1 with 10 to 20% less CPU
at tt and slow_cold and was not adopted.

The drawn arrays' bench now also carries the controller's stand-in load on a 20 MHz clock whose rising
edge comes 300 ps before the release, as in array_eval, and the wire capacitors of CELL_RST, ROW_SEL and
RST. At tt on dies 1 and 2 of the symmetric array (`signoff sim signoff/id_array.toml array_release
--corner tt`) it read 0.461 and 0.500 ones, VDDI drooped 71 mV (5.9%) at the release, RST fell in 491
ps, and a release took 141 CPU s in the transient.

## Sizing the common-centroid cell

The common-centroid cell splits each pair device into two minimum fingers, so the pair's area doubles and
its offset sigma falls by about the square root of 2, which doubles every other device's share of the
variance. Each sizing below was measured with the offset finder on the schematic cc array, dies 1 and 2,
with mismatch on every device and on the pair alone (31 finds, about 260 CPU minutes in all).

| sizing | die, corner | offset sigma | pair alone | share of the other devices |
|---|---|---|---|---|
| id_cell's sizes | 1, tt | 32.63 mV | 31.12 mV | 6.06% |
| id_cell's sizes | 2, tt | 29.18 mV | 28.15 mV | 9.53% |
| twice the area of every other device, switch 2 x 0.26 um | 1, tt | 30.64 mV | 29.79 mV | 3.70% |
| the same | 2, tt | 27.45 mV | 26.67 mV | 5.38% |
| present: switch 0.5 x 0.13 um | 1, tt | 34.34 mV | 33.56 mV | 1.59% |
| present | 2, tt | 30.41 mV | 30.18 mV | 3.16% |
| present | 1, slow_cold | 28.01 mV | 27.57 mV | 1.15% |
| present | 2, slow_cold | 25.10 mV | 24.84 mV | 2.13% |
| present | 1, fast_hot | 31.19 mV | 30.36 mV | 2.97% |
| present | 2, fast_hot | 27.66 mV | 26.88 mV | 5.55% |

Doubling every area was not enough, because the kit's width and length mismatch is absolute (about 4 nm
and 2 nm whatever the size) and does not shrink with area. It set most of the cross-coupled switch's
share, which moved the offset by about 3 mV a sigma at both 1 x 0.13 and 2 x 0.26 um. The switch is now
narrow (0.5 x 0.13 um), where it adds about a quarter of that. The reset nMOS is 0.6 x 2 um and the RST
pMOS 1 x 3.2 um, each at the W/L of id_cell. Die 2 still misses the 5% target at fast_hot, where the RST
pMOS gives 3.43% and the reset nMOS 1.57%. A single-cell budget had predicted 1.4% there because its
stand-in for the other cells' RST load was id_cell's, so the heavier RST line of the cc array (66.5 fF a
cell against 26.5 fF, extracted) slows the release more than the budget assumed. A wider RST pMOS, or a
reset driver sized for the cc array's load, are the candidates. Neither was tried, and the miss stays
listed. The single-cell benches now take each cell's own RST load from a charge run on its extracted
array, where they had used 15.5 fF, the load of the first cell.

## The offset finder and split devices

Magic keeps each finger of a device as a device of its own, so the finder found two QB-gated nMOS with a
diffusion on Q in every cell of the common-centroid array and refused it. It now groups a gate's input
devices by gate net and unordered diffusion nets and rewires a group as one input. A second pMOS on the
same nets as the first is therefore one input drawn as two fingers, and the test of a doubled pMOS became a
test of a pMOS that bypasses the stack on other nets, which must still fail. The finder, the noise bench
and the cell bench now take the array and the unit cell that the netlist defines, by their ports.

## The ID domain under the controller's load

### The controller's load

d_cosim draws no current, so spice/controller_load.spice stands in for the controller on VDDI. A kit
sg13g2_buf_2 and sg13g2_buf_16 on the gated clock charge a MIM capacitor at every rising edge, and
one off thin-oxide nMOS leaks like the controller. We sized it for the store's limit of 1 nJ a
start-up: 87.5 cycles from ready to done give 9.5 pC a cycle at 1.2 V (the first controller's
2.844 nJ was 27.1 pC a cycle). The value `charge_per_cycle` in that file is the only thing to change
when the store's new figures arrive. We put all of a cycle's charge on the rising edge, which is
pessimistic at the release, where the store does not switch.

| quantity, stand-in alone with an ideal 1.2 V supply | tt | slow_cold model, 1.08 V | fast_hot model, 1.32 V | ss, 125 C, 1.08 V |
|---|---|---|---|---|
| charge a cycle (pC) | 9.68 | 9.54 | 13.2 (3.6 of it leakage) | 9.68 |
| leakage (nA) | 366 | 38 | 72,000 | 2,640 |

The flow's leakage was 376 nA at typical and 1874 nA at the slow Liberty corner, so the kit's models
are within a factor of 1.4 there. The fast_hot figure has no Liberty counterpart.

The load has since been resized twice from the flow's charge_per_cycle_pc, to 10.13 pC a cycle for
the store on gated clocks and then to 8.77 pC for the controller with a clock tree of small buffers
(0.920 nJ a start-up). The table above is of the first sizing.

The load is switched by CTL_CLK, the clock after the and2 with READY, so it draws nothing but
leakage while the header ramps. This is also how the real controller behaves, since its whole clock
tree sits behind that gate.

### Header and decap

The load's 9.5 pC arrives within about 3 ns of the edge that releases the array, much faster than
the header (90 ohm with 15.8 pF is 1.4 ns, but the charge is six times the release's own), so the
droop is set by the decap. We raised the thin-oxide decap from 240 x 5 um (15.8 pF) to 1520 x 5 um
(about 100 pF) and kept the 160 um header. array_eval now runs its clock from a bench source through
500 ohm, falls at 5 ns and releases the cells 300 ps after the rising edge at 30 ns.

| array_eval, seeds 1 and 2 | tt | slow_cold | fast_hot |
|---|---|---|---|
| vddi_droop_pct (limit 10) | 8.03 to 8.18 | 8.28 to 8.36 | 8.70 to 8.84 |
| vddi_at_release_v | 1.173 | 1.059 | 1.276 |
| ones_fraction | 0.484, 0.531 | 0.500, 0.531 | 0.484, 0.539 |
| resolve_ps | 1775 to 2079 | 3295 to 4361 | 1479 to 1684 |

Each release took about 35 CPU s. The average drop through the header during the evaluations is
printed by the start-up bench (header_drop_pct), but no start-up run has been made with the load yet.

### A start-up with the load

One start-up run at tt with the load, the 100 pF decap and the wire loads (`signoff sim
signoff/etaprint.toml startup --corner tt --seed 1`, dies 1 and 2, on commit 5d4476d) read the ID with no
error on both dies. Enable to the last valid word took 5.25 us (5.10 us before), because the larger decap
delays ready. The analog blocks took 0.306 to 0.308 nJ a start-up (0.202 nJ before, the difference being
mostly the decap's own charge) and the load 1.052 nJ, close to the flow's 1.063 nJ. The header dropped
1.81% on average over the seven evaluations and VDDI fell at most 8.4% below VDD. The transient took 35.2
to 35.4 CPU minutes and 22,780 time points, against 33.8 to 36.1 minutes and 15,270 to 16,130 points in
the CI pass on 7c5a40e. Both figures were taken on a machine shared with six other simulations, so the load
costs about half again as many time points and no more CPU a point that we can tell apart.

The CI pass on 62a8e73, with the load resized to 8.77 pC, read 68 and 62 ones on dies 1 and 2 at tt in
both the start-up bench and array_eval, where the run above (10.13 pC, and the controller before its
clock tree of small buffers) had streamed 59 and 54. d_cosim's outputs keep their timing across those
controller changes, so the load's size is the likely cause: about a tenth of the bits move with 1.4 pC
more charge at the release edge. We have not run the two loads side by side to confirm it. Every bench of
the whole circuit carries the same load, so they agree with each other, but the ID of a real die will
depend on its controller's actual current at the release, which the stand-in only approximates.

In that pass the two slow_cold start-up runs reached the bench's 40-minute time-out at 5.9 of 6.5 us
(38.5 to 39.4 CPU minutes at tt and fast_hot, with nothing else on the machine), and the pass failed on
them. The time-out then stood at 50 minutes (see "Start-up runs on a slower machine" below for 75). The
plan's 35 CPU minutes a run is missed and listed.

### Ready detector

On the plateau the header carries the decap's charging current, which grew six-fold with the decap.
The clock gate keeps the load's switching current out of the plateau, which leaves the decap and the
leakage. With the load and decap in the power_control bench, READY rose at these VDDI levels:

| power_control | tt | slow_cold | fast_hot |
|---|---|---|---|
| ready_us (limit 1.5) | 0.897 | 1.469 | 0.564 |
| VDDI at READY (V) | 1.192 | 1.077 | 1.233 |
| vddi_rise_ns (200 to 1000) | 451 | 666 | 324 |

The plateau current is largest at fast_hot, where the ramp is fastest: 100 pF charging by about
1.06 V in 324 ns is 0.33 mA, about 2 uA/um of header width, against the detector's trip at about
3 uA/um. The clock gate keeps the controller and its load still until READY, so no switching
current adds to it, and READY waits for the end of the ramp at every corner. The project row
ready_once_header_on now holds VDDI at READY at 90% of VDD or more. A rerun at fast_hot with the
row in place (power_control bench, four runs, 10.2 CPU minutes) gave 93.44% for both enable
cases, and the table above gives 99.3% at tt and 99.7% at slow_cold. We kept the detector as it
is, since the margin at fast_hot is set by the ramp's speed, not by the load.

### Dark domain

The old bench discharged VDDI through a 40 kohm resistor that does not exist in the design. With
the real decap VDDI stayed up for microseconds after done. A thick-oxide nMOS (10/0.45 um, in
etaprint_analog after the other instances) now pulls VDDI to ground whenever the header is off. Its
gate is ON_B of power_control, brought out as DISCHARGE, so the signal enters the domain at a gate
only. It also takes the charge that the ramp capacitor couples into VDDI when the header gate snaps
back, which lifted VDDI 32 mV above VDD at slow_cold.

The power_control bench now holds the header's own decap, the load on a clock gated by READY and
5 pF for the array and drivers, with no resistor, and it has a restart case: done at 12.05 us and a
new enable at 12.15 us while VDDI decays.

| power_control, every enable case | tt | slow_cold | fast_hot |
|---|---|---|---|
| dark_after_done | 1 | 1 | 1 |
| highest VDDI above VDD after done, no restart (mV) | -31.9 | -27.4 | -51.4 |
| VDDI at the second enable (V) | 0.701 | 0.821 | 0.585 |
| restart_ready_us (limit 1.5) | 0.628 | 0.934 | 0.419 |
| VDDI at the second READY (V) | 1.192 | 1.078 | 1.236 |

These twelve runs took 17.4 CPU minutes (about 87 s each, against about 20 s before), because the
bench now runs 31 us with the load. The array is still a capacitor in this bench, and the start-up
restarted during the decay has not been compared with a fresh one, so dark-domain stays open.

The power_control rows now share four runs a corner (enable pulse and restart, both ways) where they took
six, because the rows without a restart case also read the runs with one: the restart comes after the
first start-up's figures.

### A restart of the whole circuit

The start-up bench takes `restart=1` to drop enable at 2 us and raise it again at t_restart, and its post
script then cuts the run at the second rising edge of enable, reads both start-ups and compares their IDs
(restart_bits_differ, restart_same_id). `make restart` runs it at tt on dies 1 and 2. Three runs were lost
on the way. The first set t_restart to 5.4 us, 100 ns after done in the CI pass on 7c5a40e, but with the
100 pF decap ready comes later and done fell at 5.45 us, so the second enable arrived while the controller
still held the domain and was absorbed; we stopped that run and moved t_restart to 5.55 us. The second
reached the start-up bench's 40-minute time-out, since it simulates two start-ups, and `make restart` now
runs from a copy of the configuration with twice the start-up bench's time-out, read from the
configuration. It had also passed `--seed 1`, which draws the samples 10001 and 10002 rather than dies 1
and 2 (a `--seed 2` run of array_release drew 20001 and 20002); it now passes no seed, as `make read`
does. The third was stopped
after 15 minutes to leave the machine to a CI pass. The fourth ran at the lowest priority beside the
next CI pass and was stopped at 4.05 of 12.1 us, when that pass's slow_cold start-ups came near their
time-out, so no restart of the whole circuit has been compared yet.

## One die a seed

The kit draws every device's mismatch inside the device's own subcircuit, in the order in which ngspice
expands the netlist, so two decks draw the same die from one seed only if they hold the same devices in
the same order. The offset finder used to build its own bench around the array, with drivers and an ideal
VDDI, and so drew another die than array_eval and corner_flips from the same seed. The model then had to
take its transistor flips from plain releases in the finder's bench, a die that no other bench saw.

The finder's array bench is now copied at run time from the text of bench/array_eval.sp
(ngspice_session.release_bench). The deck's top level is kept line for line with its stimulus, its .ic
and its tran step and end, and the models, the supply parameter and the control block are left out. The
cells come from the bench's netlist (signoff's, with the extracted array), and each project file that the
deck includes adds the subcircuits that the netlist lacks, which today is the analog level. The test
sources are voltage sources and the rewired gates keep their devices, so neither draws anything. A test
compares the expanded device list of the copy with that of the deck as corner_flips writes it, and checks
that an element added to the deck is carried and that two swapped lines are told apart.

The model bench and corner_flips were run at every corner on dies 1 and 2 (seeds 1 and 2, `signoff sim`,
corner_flips at slow_cold and fast_hot). On every die the finder's release at zero offset, array_eval's
bits from signoff and the model's own release of array_eval's deck agree in 128 of 128 cells at every
corner, the typical release of corner_flips equals array_eval's at tt, and the model's transistor flips
equal corner_flips' flip fraction.

| die, corner | finder at zero = array_eval | copy_differs | transistor flips (%) | corner_flips (%) | model flips (%) | model_agreement (pp) | masked_fraction | model CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 1, tt | 128 | 0 | 0 | | 0.15 | 0.15 | 0.0044 | 196 |
| 2, tt | 128 | 0 | 0 | | 1.08 | 1.08 | 0.0267 | 206 |
| 1, slow_cold | 128 | 0 | 0 | 0 | 0.10 | 0.10 | 0.0009 | 360 |
| 2, slow_cold | 128 | 0 | 4.69 | 4.69 | 4.04 | 0.65 | 0.0174 | 357 |
| 1, fast_hot | 128 | 0 | 0.78 | 0.78 | 1.06 | 0.28 | 0.0144 | 369 |
| 2, fast_hot | 128 | 0 | 1.56 | 1.56 | 3.09 | 1.53 | 0.0638 | 366 |

The model's CPU is the noise runs, one release of array_eval's deck at each of the corner and typical,
and the bisection's 4 (tt) or 7 decisions. One session that read the whole circuit and made the decision
at zero took 42 CPU s at tt on die 1.

copy_differs now compares the finder's release at zero with array_eval's bits, and
the model's transistor flips are the bits of array_eval at the corner against typical, as in
corner_flips, a figure that the bisection did not produce. The model, corner_flips and array_eval benches
therefore carry the header, the decap, the controller's load and the output clamps, and the model's cell
list names them.

The drawn arrays' release deck (bench/array_release.sp) is another circuit and still draws another die
than array_eval from the same seed. Its benches compare it only with itself at typical (array_flips) or
run without mismatch (array_offset), so no figure mixes the two.

The command line's `find` bisects the same circuit by default. An array that the analog level does not
place (id_array_cc) needs `--ideal-supply`, the old bench on an ideal VDDI, which draws another die.
The single-cell bench of cell_offset, the drawn arrays' array_offset and the tradeoff study keep their
own benches, since they run without mismatch.

Two things had to change on the way:
- signoff's netlist repeats the kit cells that each library cell uses (sg13g2_buf_2 for the pins and
  again for the controller's load), and the finder's netlist reader refused a subcircuit defined twice.
  It now keeps the first of two identical definitions and still refuses two different ones.
- An include that the deck names and that is not a file fails the bench, since it would otherwise be
  passed on as a file outside the project.

The finder was also split into modules that each read on their own: netlist (reading and finding the
cells by connectivity), bench_copy (the copy with its test sources, the corner headers and the benches
around a single cell or the array), ngspice_session (batch runs, the pipe-mode session and the array
bench from a deck) and bisection (the bisection and the offset tables). offset_finder keeps the command
line and the names that the noise, memory and noisy-read benches import.

## The noise check

### The bench

The noise_check bench (etaprint/noise_check.py) measures the extracted unit cell without mismatch as the
noise bench does: it bisects the cell's balance through the schematic reset driver and takes tau from two
releases, then runs .noise on the opened gate. It then holds the test source 1 mV from balance on the side
of a one and releases the cell 400 times in one deck, each time with fresh values from a seeded trrandom
source in series. The source is white noise of sqrt(2) times the gate's density floor, the lowest
input-referred density of the .noise sweep (14.1 nV/sqrt(Hz) at tt), so one source stands for both gates.
Each value holds for a quarter of tau (33 ps at tt), so the source's density stays flat within 0.7% up
to the gate's unity-gain frequency and the latch, not the source, sets the band. The noise starts 0.2 ns
before the controller's reset edge, and Q - QB is read after RST's fall, the resolution time at 1 mV and
12 tau more.

The prediction sends the same source through the model's own code: `latch_noise.latch_rms` (the band,
which the model's noise figure also goes through), `both_gates` and `model.read_error` at 1 mV. Neither
the source nor the offset is scaled by the model's noise figure, so an error there moves the prediction
and not the reads. The bench prints the ratio of the observed fraction of differing reads to that
probability, with both counts. The density floor itself comes from the kit's noise models through .noise
and is not checked here.

To rerun it: `signoff sim signoff/etaprint.toml noise_check --corner tt --out build/noise_check`. The
reads deck is `reads/noise_check.sp` in the run folder, and `ngspice -b noise_check.sp` reruns it there.

### Why 400 reads and 0.65 to 1.5

At tt the model expects 30.3 differing reads of 400 (a read error of 0.076, 1.4 sigmas out). The count
scatters by about 5.3, so the log of the ratio scatters by about 0.17. The row's limits of 0.65 and 1.5
lie about 2.5 of those either side of 1. With the expected count, a band twice too wide gives a ratio of
0.50, a band half as wide 3.5, a noise path twice too large 0.33 and one half as large about 35.
`tests/test_noise_check.py` computes these from the tt run's spectrum with the model's band or path
altered, against the recorded count and against the expected one, and each falls outside the row. A band
twice too wide sits only about 1.5 sigmas of the count below 0.65, so at one corner it fails about 95% of the
time. A tighter row needs more reads, and 400 reads already cost 4 CPU minutes a corner.

### The model's band misses the transient at every corner

| corner | tau (ps) | unity-gain frequency (GHz) | source through the model's band (mV) | expected | differing reads | ratio | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 133 | 1.22 | 0.697 | 30.3 | 14 | 0.46 | 243 |
| slow_cold | 596 | 0.21 | 0.514 | 10.3 | 41 | 3.98 | 195 |
| fast_hot | 98 | 1.84 | 1.254 | 85.1 | 62 | 0.73 | 250 |

An earlier draw, with the reads taken at a fixed 3 ns after the edge at tt and fast_hot and without
RST's fall at slow_cold, gave 15 of 400 at tt (0.50), 44 of 400 at fast_hot (0.52) and 59 of 400 at
slow_cold (5.7). Working back from both draws together, the latch behaves as if it integrated the white
source up to about 0.78 GHz at tt, 0.94 GHz at fast_hot and 0.61 GHz at slow_cold: 0.64, 0.51 and 2.9
times the gate's unity-gain frequency, which is only 0.21 GHz at slow_cold. So the model's noise, and
with it the masked fraction, the residual error and the noise share of the flips, is too large at tt
and fast_hot (by 1.25 and 1.4 in sigma) and too small at slow_cold (by 1.7). The row misses at tt and
slow_cold, and fast_hot passes on one draw and misses on the other.

A second band was tried: the decision's step sensitivity, measured by releases at balance with a 0.2 mV
step in the test source at 40 times from 1 ns before the reset edge to the time when a steady step has
split Q and QB by 60 mV, and its Fourier transform used as the band's weight. With the releases' usual
step limit of 0.2 ns, steps within the last nanosecond before the edge counted 1.00 to 1.44 times a
steady step, jumping between neighbouring times, and the model's noise came out at 7.3 mV at tt. This
is the solver's doing and not the cell's: with a 20 ps limit the same steps at eight times from 0.8 to
0.2 ns before the edge all counted 1.000. The noise check itself is not touched by it, because every
held value of its source is a breakpoint: with a 20 ps limit it gave the same 14 of 400 at tt, at 520
CPU s instead of 243.

The third attempt is the same kernel with a 20 ps step limit on its releases. The shares then fall
smoothly from 1.000, through a shoulder of about 0.8 while RST falls, to 0 (at tt they leave 1 about
0.5 ns after the reset edge, and the read comes 2.06 ns after it). Sent through this kernel in place of
the band, the same white source predicts these ratios against the counts in the table, with nothing of
the reads rerun (`python3 -m etaprint.noise_check kernel RUN_FOLDER`, about 50 CPU s a corner):

| corner | kernel's noise bandwidth, white input (GHz) | source through the kernel (mV) | expected reads of 400 | ratio | model's noise through the kernel (mV), against the band's |
|---|---|---|---|---|---|
| tt | 0.85 | 0.581 | 17.0 | 0.82 | 1.14, against 1.04 |
| slow_cold | 0.47 | 0.759 | 37.6 | 1.09 | 2.33, against 0.71 |
| fast_hot | 0.95 | 0.899 | 53.2 | 1.17 | 1.06, against 1.41 |

All three lie inside the row, and so do the earlier draws (0.88 at tt, 1.57 at slow_cold, which is just
outside, and 0.83 at fast_hot). The kernel's bandwidths agree with the ones worked back from the counts
above. At slow_cold the gate's sweep ends at 1 GHz, where its input-referred density is still rising
steeply above the 0.21 GHz unity-gain frequency. A kernel measured again there with the sweep taken to
10 GHz gave these (about 65 CPU s):

| sweep ends at, slow_cold | 1 GHz | 3 GHz | 10 GHz |
|---|---|---|---|
| kernel's noise bandwidth (GHz) | 0.475 | 0.633 | 0.657 |
| source through the kernel (mV) | 0.759 | 0.860 | 0.864 |
| model's noise through the kernel (mV) | 2.33 | 3.61 | 3.73 |

With the 10 GHz sweep the ratios at slow_cold become 0.83 and 1.19 on the two draws, but the latch noise
there becomes 3.73 mV, over the latch_noise row's 2.5 mV. So the kernel is not yet the model's band:
adopting it fails latch_noise at slow_cold, moves every noise figure of the model, adds about 50 CPU s to
each noise measurement (two in each model run away from tt), and has to be followed by the noise,
noise_check and model benches at every corner, which this part had no time left to run. noise-check
stays in signoff/pending, with the kernel as its likely fix and the slow_cold noise as the next question.

### CPU

noise_check costs about 4 CPU minutes a corner at tt and fast_hot and 3.3 at slow_cold, about 12 CPU
minutes a pass. Nothing in this part pays for it: the fault that it takes over from the model bench is dearer
here than there (below). The cost is set by the breakpoints of the held noise, about 30 a nanosecond over
the 4 to 11 ns from the reset edge to the read.

### The model's fault, moved to the noise check

With the band at the unity-gain frequency, the slow-release slip (the reset driver's output nMOS at
2.4 um for 24 um) no longer moves the model's noise, so masked_fraction cannot see it. The slip slows
RST's fall from 0.42 to 4.07 ns at tt, and the latch then averages its input noise over the slow edge,
while the model's band stays where it was. The noise_check bench at tt gave 7 of 400 differing reads
against the 30.3 expected (0.23), against 14 of 400 (0.46) without the slip, so tests/faults/slow_release.patch
now aims at the noise_check row. The row misses without the slip as well, so the faults stage cannot
count the slip as caught until the band is fixed, and model-fault stays in signoff/pending. The run with
the slip took 512 CPU s at tt, because its tau of 83 ps shortens the noise step and the slow edge delays
the read. Over three corners that is about 25 CPU minutes a pass, more than the 16 of the model bench's
rerun that it replaces. Note also that a band taken from the release (such as the kernel above) would
follow the slow edge, and the check would then no longer see this slip.

### Flips without noise and dies past the flip limit

The model now prints its noiseless flips (`noiseless_flip_pct`, cells whose bracket lies on the other
side of balance at the corner than at typical) and the noise's share of its flips
(`noise_flip_share_pp`, its flips less the noiseless ones) apart. Beside the die yield of the ones
fraction it prints `dies_over_flip_limit`, the chance that a die flips more than 10% of its bits at the
corner. We assume that each cell's offset at typical is normal about the cell's systematic offset with
the sigma fitted at the corner, that the change to the corner is normal with the change of the
systematic offset as its mean (`common_shift_mv`) and the die's `change_sigma_mv` as its sigma,
independent of the offset, and that the 128 bits flip on their own with the same chance
(`cell_flip_chance_pct`).

The first model run with these prints failed at slow_cold on both dies, because the change sigma came
only from cells near balance at both corners and only 5 cells lay in the 2.8 mV window there. Where fewer
than three such cells exist, the change sigma is now the one that gives the die's own noiseless flips
(`change_from_flips = 1`), which the bisection knows for all 128 cells. The rerun on two dies at
slow_cold took 224 and 219 CPU s:

| figure, slow_cold | die 1 | die 2 |
|---|---|---|
| noiseless flips (%) | 3.91 | 2.34 |
| model's flips (%) | 3.40 | 2.53 |
| noise share of the model's flips (pp) | -0.50 | +0.19 |
| common shift (mV) | -0.03 | -0.03 |
| change sigma from the flips (mV) | 6.27 | 3.75 |
| chance that a die flips more than 10% | 1.6e-3 | 1.1e-5 |
| masked fraction | 0.016 | 0.011 |

The noise share can be negative: noise turns the certain flip of a cell that lies near balance at one
side into a probable one, and at slow_cold the model's noise is small against the changes.

### Noisy reads

`make noisy-reads` now sizes its source as noise_check does (white noise of sqrt(2) times the density
floor, held a quarter of tau) and holds the cell 1 mV from balance, so neither scales with the model's figure.
Its table in "Noisy reads against the model" above was taken with the old sizing. It has not been run
since the change. With the noise held 33 ps over seven 100 ns evaluations, each seed should take about a
minute and a half, going by the time points of the noise_check runs.

## The documents against the current design

### Ready before VDDI is up at 1.08 V and 125 C

`make crossings` on f410e08 (doc/crossings.md) gives vddi_at_ready_pct = 85.8 at slow_hot and 83.9 at
fast_hot_low in the power_control bench, for both enable cases, against ready_once_header_on's 90. The
crossings of the earlier design, on 29744ba, came before the controller's load and the 100 pF decap, and
had no such row. A whole start-up at fast_hot_low (extracted array, every other block as its schematic, the
controller in d_cosim, die 1, 20 MHz) showed the cause. Ready rose with VDDI at 82.9% of VDD while the
header gate still sat on its Miller plateau at 0.44 V. The detector compares a copy of the header with a
fixed sink. At 125 C the domain's leakage (the controller's stand-in, the decap's gate and the array) makes
the header carry the detector's trip current while VDDI still rises, so ready trips early. The snap then
turns the header fully on: VDDI was at 97.3% of VDD 50 ns after ready and at 99.1% at the first release.
That start-up read all 128 bits with 0 errors and full masks, and its last word came 5.12 us after enable,
so no row of the specification is missed there. No start-up was run at slow_hot, the other crossing at
1.08 V and 125 C, so its cause is taken to be the same but was not shown. The "Ready detector" section
above argued the plateau current from fast_hot at 1.32 V alone. The design is unchanged. The miss is
listed in doc/crossings.md and signoff/pending, and the datasheet's host interface says that ready can
rise before VDDI reaches 90% at 1.08 V and 125 C.

### rst_n at power-up

The request latch has no power-on reset. With rst_n tied high while VDD came up (10 ns and 10 us ramps at
tt, 10 ns at fast_hot, enable low), the request latch came up set, the header turned on and ready rose with
no enable. With rst_n held low until VDD was up, the domain stayed dark at tt, slow_cold and fast_hot. The
pin tables of the datasheet and the README now ask the host to hold rst_n low until VDD is up.

### rst_n during a start-up

The datasheet said that asserting rst_n during a start-up restarts the controller. In power_control, CLEAR
follows rst_n low and empties the request, and the controller's reset drops hold, so the header turns off.
In a tt run of the whole analog top, with hold driven as the controller drives it and rst_n pulsed low for
100 ns in the middle of a start-up, VDDI went from 1.20 V to zero and the domain stayed dark with request
and ready low. The datasheet now says that rst_n ends a start-up and that a new rising edge of enable is
needed.

### The load on the host outputs

The clamp's driver, a 1.5 um thick-oxide pMOS, is sized for one host gate and about 20 fF of wire. At
slow_cold an output clamp loaded with a kit buffer's input and 20 fF rose to half supply 2.2 ns after its
input, with 0.5 pF in 29 ns and with 1 pF in 57 ns, longer than the 50 ns cycle. The datasheet now gives
the load and asks a host further away for a buffer near the IP.

### Corner flips of a third die

A third mismatch die (seed 3) flipped 8 of its 128 bits (6.3%) between tt and slow_cold in one release of
the extracted array, over the 5% stretch of corner_flips and within its 10% row. The README now says that
the stretch is met on dies 1 and 2.

The decks of the runs in the four notes above, and of the start-up at fast_hot_low, are not kept in the
project, and no bench of CI repeats them.

## Start-up runs on a slower machine

The CI pass on 65c77a8, which changed documents alone against f410e08, failed: all six start-up runs
reached the bench's 50-minute time-out at 4.7 to 5.2 of 6.5 us, so id_read_tt, id_read, startup_time,
startup_energy and header_drop gave no value. The machine of that pass ran the unchanged benches 25 to
35% slower than the one of the pass on 62a8e73 (cell_offset at tt 66 against 52 to 54 CPU s, noise 10.7
to 12.8 against 7.6 to 9.3), and the slow_cold run of die 2 took 44.3 minutes to reach 5.2 us, which puts a
whole run at about 55 minutes. Of the other rows, all passed but noise_check, which misses as listed. The pass took 5,819
s of wall time and 585.8 CPU minutes. The time-out now stands at 75 minutes, and `make restart` takes twice
that. The cost of a start-up run is not cut by this; it stays listed as startup-cpu.

The next pass, on e9f6ff8 on the same machine, ran every start-up to its end within 55.7 minutes, but one
release of the symmetric array at slow_cold (die 2) reached the array_release bench's 10-minute time-out,
where the pass on 65c77a8 had taken 9.7 minutes for the longest release. array_release now has 20 minutes
in both drawn arrays' configurations, and the benches that had used more than two thirds of their
time-out there have about twice their longest run: array_flips 25 (11.3 minutes seen), noise_check 15
(7.9) and flow 20 (10.0). With 20 minutes, array_release at slow_cold alone released dies 1 and 2 in 4.1
and 9.8 minutes (582 s of analysis for die 2), with ones fractions 0.477 and 0.484. No whole pass has run
with these time-outs.

