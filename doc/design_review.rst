Design review
=============

The plan was broken by reviewers who had no part in it, working concrete cases by hand. A second review of
the plan and the specification added the cases SR1 to SR3, a review of the revised plan after the first
cut was measured added RV1 to RV5, a review of the model as built, against the plan, added MR1 to MR6, and a
review of the drawn design added LR1 to LR10 and, on the plan that answers it, PR1 to PR7, and the cases of
the current design that its documents misstated added DC1. Each finding below names the case that fails,
its severity, the fix that the design carries, and the run or test that covers it. "Pending" means that the
part which covers the case is not built yet, and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - An always-on controller of 256 flops and its interface buffers leak several microamps at fast_hot,
       many times the 200 nA standby limit, while a bench of the analog blocks alone would pass.
     - The controller and its pin buffers sit in the switched domain. Only power_control, the 37 output
       clamps and the header stay on VDD.
     - ``standby`` bench: the whole of ``etaprint_analog`` with the domain dark, so every device on VDD is
       in the deck by construction.
   * - DR2
     - high
     - After a read, the read-stack node on the side that read 0 keeps its charge for microseconds, and its
       discharge at the next release pushes the latch by several millivolts toward or against its last
       result.
     - Every evaluation raises all row lines once during reset with the bit lines cleared to 0 V (see RV2),
       and the bit lines are precharged in the second half of resolve, so both stacks of every cell start
       level.
     - ``startup`` read_errors at every corner of ``id_read``; ``make memory``, the last result forced
       both ways (shift 0.0000 mV at tt, slow_cold and fast_hot, recorded in the design notes).
   * - DR3
     - high
     - A fixed hold after enable against a header ramp whose speed moves with the corner can release the
       first evaluation into a dark domain.
     - A ready detector on the header gate holds the controller in reset until the header is fully on,
       then the controller waits 8 cycles.
     - ``power_control`` block bench at the three corners and four crossings (VDDI rise 294 to 622 ns,
       ready at most 1.46 us); ``startup`` prints ``vddi_at_release_v``.
   * - DR4
     - high
     - The offset is referred to one gate input, but the decision sees the noise of both gates, so a model
       with one gate's noise masks too few bits.
     - The model takes the square root of 2 times one gate's input-referred noise, stated as an estimate.
     - ``noise`` bench (``etaprint.latch_noise``, tests of the factor in ``tests/test_latch_noise.py``) and
       the model, which runs the same code at the corner and at typical; the latch_noise row.
   * - DR5
     - high
     - A systematic offset of up to 3 mV skews the ones fraction and flips 5 to 9% of bits between corners.
     - The cell is symmetric to 1 mV at every corner, and the nMOS pair dominates the offset variance.
     - ``array_eval`` and ``corner_flips`` at every corner of their rows; ``cell_offset`` on the extracted
       unit cell (cell_systematic_offset, within 1 mV).
   * - DR6
     - high
     - ``corner_flips`` at typical compares a die with itself and prints 0 for both seeds, which signoff
       refuses; count-only figures also tie between two dies by chance.
     - Typical is left out of the corner_flips rows, and every sampled bench prints an analog figure beside
       its counts (``resolve_ps``, ``vddi_at_release_v``).
     - ``signoff run signoff/etaprint.toml``.
   * - DR7
     - medium
     - The planted faults rerun their row at every corner and seed after all other checks, so a fault on the
       start-up bench costs tens of minutes of CI.
     - The circuit fault aims at ``cell_offset``, a short bench without samples (three runs of about 40 s).
       It runs in 43 s in the CI pass on 84a6a1a.
     - CPU times per bench and the wall time of a CI pass in the README.
   * - SR1
     - medium
     - Latch noise has no defined bandwidth. The integrated input noise of one gate grows with the stop
       frequency, so the masked fraction can be reported far too low.
     - The model is to integrate the input-referred noise density over a noise bandwidth of 1/(4 tau),
       with tau the regeneration time constant measured at each corner, from a lower limit that it states.
     - ``noise`` bench: tau from two releases of the extracted cell at the same corner, band from 1/(3.5 us)
       to 1/(4 tau), both printed. ``make noisy-reads`` compares reads under seeded trrandom noise with
       the model's read error (design notes).
   * - SR2
     - high
     - With a header driven by the level of enable, a 1 us enable pulse from dark at a slow corner turns the
       header off before ready, and an enable left high keeps the domain lit after boot.
     - power_control latches a rising edge of enable as the start-up request. RST_N or the controller's
       DONE (taken only while READY is high) clears it, and the header is on while the request or HOLD is.
     - ``power_control`` block bench: a 1 us pulse and an enable left high, at every corner, both complete a
       start-up and leave the domain dark; ``startup`` leaves enable high and prints
       ``header_gate_after_done_v``.
   * - SR3
     - high
     - The specification holds ones fraction, corner flips and model agreement on the extracted array, but
       the benches simulate the schematic, so a layout offset of a few millivolts would pass unseen.
     - ``array_eval``, ``corner_flips``, the cell_offset bench and the model are to run again on the
       extracted array in the drawn array's own configuration, with the same limits and corners.
     - The array is drawn: every array bench of ``signoff/etaprint.toml`` and the model simulate the
       extracted array, and ``cell_offset`` the extracted unit cell.
   * - RV1
     - high
     - With the two-cycle read and trtol forced to 1, one start-up run took 83 to 93 CPU minutes, so a CI
       pass could not land on a 2-core machine.
     - One-cycle row read (10 cycles an evaluation), ``set xtrtol=7`` and trapezoidal integration in the
       configuration's solver settings, cells held in reset while the domain ramps, ``minutes = 40`` on the
       bench.
     - ``startup`` prints ``transient_cpu_min`` and ``time_points`` in every run; the README gives them from
       the CI pass.
   * - RV2
     - medium
     - A read-port preset from precharged bit lines leaves the side that read 0 last about 20 mV higher, a
       push of about 0.3 mV on the latch.
     - The column buffers clear both bit lines while the cell reset is high, and every row line is raised in
       the first half of the reset cycle, so both middle nodes of every cell go to 0 V. The precharge runs
       in the second half of the resolve cycle, after every cell has decided.
     - ``startup`` read_errors at every corner of ``id_read``; the memory run with the last result forced
       both ways.
   * - RV3
     - high
     - An offset source on the reset device never brackets, and one on the nMOS gate alone refers the offset
       to another point than the gate's noise.
     - The offset finder inserts its source between QB and both QB-gated devices of the gate that drives Q,
       found by connectivity with drain and source unordered, exactly one nMOS and one pMOS a cell.
     - The offset finder's tests at plus and minus 5 and 20 mV, and on netlists with the device missing or
       doubled; the same four offsets on the extracted unit cell in ``cell_offset`` (finder_insert_error).
   * - RV4
     - medium
     - Under a layout fault signoff reaches only nets labelled in the top cell, so a drawn-array bench that
       probes an inner Q is voided rather than failed.
     - ``array_release`` reads every bit through the array's own ports: bit lines precharged from the bench,
       each row pulsed, BL and BLB sampled.
     - The layout fault (a missing drain contact) caught by ``signoff run signoff/id_array.toml``.
   * - RV5
     - low
     - With the rows low the read-stack middle nodes sit at a leakage balance that differs between sides, and a
       failed DC solve silently becomes a transient operating point.
     - The array benches solve their operating point in the state that the end of a reset leaves (rows high,
       bit lines cleared, cells in reset), with the header gate and VDDI held lit while it is solved.
     - ``array_eval``, ``corner_flips`` and ``array_release`` refuse a run whose log shows a transient
       operating point (``etaprint.measure.check_operating_point`` and its tests).
   * - MR1
     - high
     - At tt the transistors never flip, so model_agreement there is the model's noise share of the flips
       alone, about 0.45 sigma_n / sigma_offset: 11% of dies at 40 mV and 1.88 mV miss 3 pp by chance.
     - None in the design: the row follows the plan's definition of model flips. The chance is recorded in
       the design notes, and the slow-release fault is aimed at masked_fraction instead.
     - The model's runs at tt in every CI pass (2.3 and 1.5 pp on the two dies).
   * - MR2
     - medium
     - The slow-release fault is caught through a tau of 20 ps that the slow RST edge makes, four times
       faster than the gate's unity-gain frequency allows, not through a noisier latch.
     - The fault's header and the design notes say what is measured and no more. A check of tau against
       the unity-gain frequency is not built.
     - The fault, caught by masked_fraction.
   * - MR3
     - medium
     - The bisection's outer point is never tried, so a cell at 3.6 sigma comes back open, and a fit that
       treats open cells as beyond 4 sigma reads the offset sigma 12 to 20% high.
     - The window is stated as 3.5 sigma, and the offset sigma is fitted to every cell's own bracket, open
       ones included.
     - ``tests/test_model.py``: the interval fit on a known draw.
   * - MR4
     - medium
     - Taken at the middle of half-sigma brackets, the residual error comes out about 30% low, because p^7
       is steep.
     - Every equation is averaged over the cell's bracket.
     - ``tests/test_model.py``: 40 synthetic dies against the exact residual error, within 15%.
   * - MR5
     - medium
     - The check that the bench copy and the plain array read alike at zero printed a count that no row
       judged.
     - Failing the bench on a difference was tried and voided the runs of the slow-release fault at
       fast_hot, where cells ten millivolts from balance read differently. The count stays a printed
       figure (copy_differs, with the cells within a bracket of balance apart), and any difference reaches
       the model_agreement row through the transistor flips, as the plan intends.
     - copy_differs in every model run; 0 on both dies at every corner of the CI pass.
   * - MR6
     - medium
     - The tests of the model would not see the corner's noise swapped for the typical one, a halved fit
       window or doubled transistor flips.
     - The printed figures come from one function, tested with unequal noises in both orders and with
       known flips.
     - ``tests/test_model.py``.
   * - LR1
     - high
     - The controller sits on VDDI and draws about 0.54 mA at tt (27 pC a cycle), but d_cosim draws none of
       it, so the header and the 15.8 pF decap were sized without it. A 5 pC burst at the launching edge
       moved VDDI at the release from 1.163 to 1.030 V and changed 4 of 128 bits of a die.
     - A controller load of kit devices on VDDI in every whole-circuit bench and the finder's bench, the
       header and decap sized with it, the release on an edge where the store does not switch. The load
       (``spice/controller_load.spice``) is sized from the flow's charge a cycle, the decap grew to about
       100 pF, and the array is released 300 ps after a rising edge.
     - ``vddi_droop_at_release`` (array_eval) and ``header_drop`` (startup) at every corner on both dies,
       ``id_read`` with the load in place, and the drawn arrays' rows, whose bench carries the load too.
   * - LR2
     - high
     - The finder's bench feeds the array from an ideal VDDI and draws another die than array_eval and
       corner_flips with the same seed.
     - The finder's bench copy becomes the whole analog circuit of array_eval with the device order kept.
       It is built at run time from array_eval's deck and its includes, and the model compares its flips
       with array_eval's bits of the same die at the corner and at typical.
     - ``tests/test_bench_copy.py`` (same devices in the same order); the finder's release at zero
       offset equal to array_eval's bits, 128 of 128 on both dies at every corner (design notes, one die
       a seed); ``copy_differs`` and ``copy_agrees`` in every model run.
   * - LR3
     - high
     - model_agreement cannot fail on a model whose noise is too small: with the noise cut a thousandfold the
       gap stayed 0.00 pp.
     - A seeded trrandom transient checks the model's read-error probability at every corner.
     - ``noise_check`` at every corner, and ``tests/test_noise_check.py`` (a band or a noise path off by
       2x fails the row). The row misses at tt and slow_cold with the present band, so it stands in
       ``signoff/pending``.
   * - LR4
     - medium
     - The noise band ends at 1/(4 tau), 1.57 times the gate's unity-gain frequency, so the estimate is up to
       1.76x the white floor over the same band.
     - The band ends at the unity-gain frequency, checked as in LR3.
     - ``latch_noise`` prints the band's end (unity_gain_hz) at every corner; ``noise_check`` shows the
       band still off (read-error ratio 0.46 at tt and 3.98 at slow_cold), pending.
   * - LR5
     - medium
     - The crossing of Q and QB had VSS beside Q and VDDI beside QB (Q 308.6 aF to VSS and 247.5 aF to VDDI,
       QB 185.7 and 371.3 aF, inner cell), which turns the release's droop into an offset toward ones, and
       the rails were fed from the left alone.
     - The crossing now lies between two VSS bars, so both runs see the same rail: an inner cell's Q has
       431.6 aF to VSS and 226.3 aF to VDDI, QB 421.3 and 237.3 aF. The rails are fed from buses at both
       ends, and metal alone puts the far column within about 5 ohm of the near one.
     - ``drawn_systematic_offset`` in ``signoff/id_array.toml``: every core cell bisected without mismatch
       under the release through the drivers and header, at the three corners.
   * - LR6
     - medium
     - array_release drove RST from a bench ramp through 10 ohm (94 ps, against the driver's 280 to 440 ps)
       and VDDI from an ideal source.
     - The drawn arrays' benches drive the array through the schematic reset driver, row drivers, column
       buffers and the header with its decap, from bench sources through real impedances.
     - ``drawn_ones_fraction`` and ``drawn_ones_fraction_corners``; ``cc_ones_fraction`` and
       ``cc_corner_flips`` in ``signoff/id_array_cc.toml``.
   * - LR7
     - medium
     - dark_after_boot holds only on the bench's 40 kohm stand-in for the domain; with the real decap VDDI
       stood at 1.107 V 5 us after done, and at turn-off at slow_cold VDDI jumps 32 mV above VDD when the
       header gate snaps back.
     - The row taken on the real domain, with a discharge of VDDI or a row redefined to what the host needs.
       A thick-oxide nMOS on VDDI, gated by power_control when the header is off, discharges the domain,
       and the power_control bench carries the header's decap and the controller's load.
     - ``dark_after_boot``, ``vddi_below_vdd_at_turn_off`` and ``restart_starts`` in the power_control
       bench at every corner; the restart of the whole circuit is pending (``dark-domain``).
   * - LR8
     - medium
     - No estimated wire load on CELL_RST, ROW_SEL0 to 7 and RST, and the notes gave 31 fF of RST load a cell
       over 180 cells where a charge run gives 16 fF over the 128 that switch.
     - The RST load is corrected in the design notes (15.5 fF a core cell with the old RST pMOS, 24.1 fF
       with 0.7 x 2.24 um), and the larger pMOS is adopted in both cells: the other devices give 1.7 to
       3.0% of the offset variance at every corner on both dies. CELL_RST (36 fF), each ROW_SEL (12 fF)
       and RST (8 fF) carry estimated wire capacitance in the level netlist and the drawn arrays' bench.
     - Offset shares by the finder (design notes, RST pMOS at 0.7 x 2.24 um); ``startup_energy``; every
       bench of the whole circuit through ``spice/etaprint_analog.spice``.
   * - LR9
     - medium
     - Every one of the controller's 358 flops is clocked in every cycle, 2.84 nJ a start-up against 0.18 nJ
       for the analog blocks.
     - The store is clocked or opened only in the cycles that write it: per-row gated clocks from plain OR
       cells, agreement clocked seven times a start-up and reference once.
     - ``controller_energy`` (the flow's report, 1 nJ at most), ``logic_bench``, ``logic_reset`` and the
       flow's rows.
   * - LR10
     - low
     - The datasheet shows the flow's slack under tt and does not say that a second enable during a start-up
       is absorbed.
     - Label the flow's corners and state the enable behaviour.
     - ``tests/test_datasheet.py`` (the flow's rows under their Liberty corners); the datasheet's enable
       section.
   * - PR1
     - high
     - A noise check sized from the model's own figure, with the offset in units of it, cannot see that
       figure being wrong.
     - Wide-band noise of the gate's measured density, the offset in millivolts.
     - ``etaprint/noise_check.py``: 400 reads 1 mV from balance with white noise at the gate's density
       floor; the row's misses stand in ``signoff/pending``.
   * - PR2
     - high
     - With the band at the unity-gain frequency the slow-release fault no longer moves masked_fraction, so
       the faults stage would fail.
     - The fault is re-aimed at the row that then sees it.
     - Aimed at ``noise_check`` (the ratio at tt falls from 0.46 to 0.23 with the fault), which misses
       without it too, so the faults stage does not count it; pending.
   * - PR3
     - high
     - The finder wanted exactly one QB-gated nMOS with a diffusion on Q in a cell, so a pair device drawn as
       two fingers, which the extraction keeps apart, failed every bisection.
     - The finder groups devices by gate net and unordered diffusion nets and rewires a group as one input.
     - ``tests/test_offset_finder.py`` on a two-finger cell in both diffusion orders; the trade study's
       bisections of the extracted common-centroid array.
   * - PR4
     - high
     - The common-centroid configuration, noise_check and the controller load add CPU to a pass of 169 to
       190 CPU minutes.
     - Every addition names what paid for it, and the pass's total CPU is reported.
     - The README's figures of the CI pass.
   * - PR5
     - medium
     - The ready detector trips at about 0.51 mA of header current, which the controller's load and a larger
       decap would reach on the plateau at fast_hot.
     - The detector re-argued with the load and the decap, or moved onto VDDI. The controller's clock is
       gated by ready, so only the decap's charging current and the load's leakage flow on the plateau,
       about 2 uA/um at fast_hot against the trip's 3 uA/um, and the detector is kept.
     - ``ready_once_header_on`` (VDDI at ready 90% of VDD at least) and ``short_enable_starts`` at every
       corner.
   * - PR6
     - medium
     - An imposed linear gradient cannot show the bit-balance trade: mirrored columns alternate the symmetric
       cell's lever arm, and a real gradient moves offsets by microvolts.
     - Lever arms from the layout script's placement, confirmed once by bisecting both extracted arrays
       under an exaggerated gradient; the trade rests on area, bit balance over 16 dies, offset sigma,
       systematic offset, masked fraction and flips.
     - ``make tradeoff`` and ``doc/tradeoff.md``.
   * - PR7
     - low
     - The locked drawn-array row was described as driven from bench sources alone.
     - The locked rows now say that the bench drives the array through the schematic drivers and header.
     - The lock comparison of every CI pass.
   * - DC1
     - medium
     - At 1.08 V and 125 C ready rises before VDDI reaches 90%; the documents misstated rst_n, the outputs'
       load and a stretch.
     - The documents corrected, and the crossings rerun on the current design.
     - ``make crossings`` (``doc/crossings.md``).
