"""Reads of one cell at a fixed offset with seeded wide-band noise, against the model's read error."""

import math
import os
import re
import sys

import numpy as np

from . import cell_offset, latch_noise, model, offset_finder
from .latch_noise import NoiseError
from .measure import MeasureError, signoff_texts
from .offset_finder import RELEASE, OffsetError

# A fixed offset in millivolts, never in units of the model's noise, so that an error in the model's noise
# moves the prediction and not the reads. With the tt source (0.70 mV through the model's band) it lies
# 1.4 sigmas out, where the model expects about 8% of the reads to differ.
OFFSET_V = 1.0e-3
READS = 400

# The noise value holds for a quarter of tau, so its density stays flat to within 0.7% up to the gate's
# unity-gain frequency, and the latch rather than the source sets the band.
STEP_TAUS = 0.25

# Noise runs from just before the controller's reset edge until the read is taken. Every held value is a
# breakpoint, so the noise window sets the CPU time. The read is taken after the edge's delay, RST's fall
# and the resolution at 1 mV, and 12 tau more, which covers every drive down to 6 nV. A read that has not
# resolved by then fails.
NOISE_LEAD = 0.2e-9
RST_DELAY = 1e-9
SETTLE_TAUS = 12
MAX_STEP = 2e-10

READ_LINE = re.compile(r"(?m)^read_difference = (\S+)\s*$")
DECK = "noise_check.sp"


class CheckError(Exception):
    pass


# Source and prediction

def density_floor(density):
    """The lowest input-referred density of the gate over its sweep, its white floor."""
    density = np.asarray(density, dtype=float)
    if density.size == 0 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise CheckError("the gate's density is not a positive value at every frequency")
    return float(density.min())


def source_sigma(density, step):
    """Standard deviation of a held Gaussian source whose one-sided density is density at low frequency.

    A value held for step seconds has the density sqrt(2 step) times its sigma, falling as sinc(f step).
    """
    if not (density > 0 and step > 0 and math.isfinite(density) and math.isfinite(step)):
        raise CheckError(f"a density of {density!r} V/sqrt(Hz) held for {step!r} s gives no source")
    return density / math.sqrt(2 * step)


def held_density(frequency, density, step):
    """One-sided density of that source at each frequency."""
    return density * np.abs(np.sinc(np.asarray(frequency, dtype=float) * step))


def predicted(frequency, gain, gate_density, step, offset=OFFSET_V):
    """The model's read error for a cell offset from balance, with each gate's input carrying gate_density.

    Returns the read error, the latch noise that the model makes of the source, and the band's top.
    """
    _, noise, upper = latch_noise.latch_rms(frequency, held_density(frequency, gate_density, step), gain)
    return float(model.read_error(offset, noise)), noise, upper


def ratio(differing, reads, probability):
    """Observed fraction of differing reads over the predicted probability."""
    if not (isinstance(reads, int) and reads > 0 and isinstance(differing, int) and 0 <= differing <= reads):
        raise CheckError(f"{differing!r} differing reads of {reads!r} is not a count")
    if not (0 < probability < 1):
        raise CheckError(f"the predicted probability {probability!r} is not a probability")
    return differing / reads / probability


# Deck

def deck(bench, mean, sigma, step, reads, vdd, title="noise check"):
    """A deck that releases the cell reads times, each with fresh noise, and prints Q - QB after each."""
    q, qb = (bench.cells[0].probe(node) for node in ("q", "qb"))
    lines = bench.circuit({bench.cells[0].key: mean}, f"{title}: {reads} reads, source sigma {sigma * 1e3:.4f} mV "
                                                      f"held {step * 1e12:.2f} ps")
    lines += [".control", *bench.alters(), f"repeat {reads}",
              f"tran 100p {bench.end:g} {bench.end - 0.5e-9:g} {MAX_STEP:g}",
              f"meas tran q_end find v({q}) at={bench.end - 0.1e-9:g}",
              f"meas tran qb_end find v({qb}) at={bench.end - 0.1e-9:g}",
              "let difference = q_end - qb_end",
              "echo read_difference = $&difference",
              "destroy all",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_end(fall, resolve, tau):
    """When the reads are taken, from RST's fall time, the resolution time at 1 mV and tau."""
    if not all(value > 0 and math.isfinite(value) for value in (fall, resolve, tau)):
        raise CheckError(f"a fall of {fall!r} s, a resolution time of {resolve!r} s and a tau of {tau!r} s "
                         f"give no read time")
    return RELEASE + RST_DELAY + fall + resolve + SETTLE_TAUS * tau


def read_differences(log, reads, vdd):
    """Q - QB after each read, each of them resolved, exactly reads of them."""
    found = READ_LINE.findall(log)
    if len(found) != reads:
        raise CheckError(f"the log holds {len(found)} reads, {reads} were run")
    values = []
    for number, text in enumerate(found, start=1):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CheckError(f"read {number} printed {text!r}, not a number")
        if abs(value) < vdd / 2:
            raise CheckError(f"read {number} had not resolved at the end (Q - QB {value:.3f} V)")
        values.append(value)
    return values


def run(folder, header_text, netlist_text, reads=READS):
    if "_mismatch" in header_text:
        raise CheckError("the header loads mismatch models; this bench reads a cell without mismatch")
    vdd = offset_finder.header_supply(header_text)
    noise = latch_noise.measure(os.path.join(folder, "noise"), header_text, netlist_text)
    gate = noise.gate
    floor = density_floor(gate.density)
    step = STEP_TAUS * noise.tau_s
    sigma = source_sigma(math.sqrt(2) * floor, step)
    probability, model_noise, upper = predicted(gate.frequency, gate.gain, floor, step)

    source = lambda parameter: f"trrandom(2 {step:.6g} {RELEASE - NOISE_LEAD:g} {sigma:.6g} {{{parameter}}})"
    bench = offset_finder.Bench(os.path.join(folder, "reads"), header_text,
                                latch_noise.release_cells(netlist_text), single=True, source=source,
                                end=read_end(noise.rst_fall_s, noise.resolve_s, noise.tau_s))
    log = offset_finder.run_ngspice(bench.folder, DECK[:-3], deck(bench, noise.offset_v - OFFSET_V, sigma, step,
                                                                  reads, vdd))
    differing = sum(1 for value in read_differences(log, reads, vdd) if value < 0)
    return {
        "ratio": ratio(differing, reads, probability),
        "reads": reads,
        "differing_reads": differing,
        "expected_differing": reads * probability,
        "model_read_error": probability,
        "model_noise_mv": model_noise * 1e3,
        "offset_mv": OFFSET_V * 1e3,
        "floor_nv": floor * 1e9,
        "source_sigma_mv": sigma * 1e3,
        "step_ps": step * 1e12,
        "tau_ps": noise.tau_s * 1e12,
        "rst_fall_ps": noise.rst_fall_s * 1e12,
        "read_at_ns": (bench.end - RELEASE) * 1e9,
        "unity_gain_hz": upper,
        "systematic_mv": noise.offset_v * 1e3,
        "cell_noise_mv": noise.noise_v * 1e3,
    }


def logged(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(found) != 1:
        raise CheckError(f"the run's log prints {name} {len(found)} times, once was expected")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CheckError(f"the run's log prints {name} = {found[0]}, not a number")
    return value


def through_kernel(run_folder):
    """A finished run's count against the prediction through the decision kernel in place of the band.

    The kernel is measured again at the run's balance, and nothing of the reads is rerun.
    """
    with open(os.path.join(run_folder, "command.log")) as handle:
        log = handle.read()
    with open(os.path.join(run_folder, "header.spice")) as handle:
        header_text = handle.read()
    with open(os.path.join(run_folder, "cells.spice")) as handle:
        cells = latch_noise.release_cells(handle.read())
    reads, differing = int(logged(log, "reads")), int(logged(log, "differing_reads"))
    offset, tau = logged(log, "systematic_mv") * 1e-3, logged(log, "tau_ps") * 1e-12
    frequency, density, _ = latch_noise.read_spectrum(os.path.join(run_folder, "noise", "gate", "spectrum.txt"))
    kernel, _ = latch_noise.decision_kernel(os.path.join(run_folder, "kernel"), header_text, cells, offset)
    floor = density_floor(density)
    source, band = latch_noise.kernel_rms(frequency, held_density(frequency, floor, STEP_TAUS * tau), kernel)
    noise, _ = latch_noise.kernel_rms(frequency, density, kernel)
    probability = float(model.read_error(OFFSET_V, source))
    return {
        "kernel_ratio": ratio(differing, reads, probability),
        "kernel_read_error": probability,
        "kernel_source_mv": source * 1e3,
        "kernel_band_hz": band,
        "kernel_noise_mv": noise * 1e3,
        "sweep_top_hz": frequency[-1],
        "read_at_ps": (kernel.times[-1] - RELEASE) * 1e12,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        if len(argv) != 2 or argv[0] != "kernel":
            print("usage: python3 -m etaprint.noise_check [kernel RUN_FOLDER]", file=sys.stderr)
            return 2
        try:
            found = through_kernel(argv[1])
        except (OSError, OffsetError, NoiseError, CheckError, model.ModelError) as error:
            print(f"noise check kernel failed: {error}", file=sys.stderr)
            return 1
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        return 0

    try:
        folder, header_text, netlist_text = signoff_texts("noise check")
        found = run(folder, header_text, netlist_text)
    except (OSError, OffsetError, MeasureError, NoiseError, CheckError, model.ModelError) as error:
        print(f"noise check failed: {error}", file=sys.stderr)
        return 1

    print(f"* rerun the reads with ngspice -b {DECK} in the reads folder")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cell_offset.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
