"""Masked fraction, flips and residual error of one die, from the offsets of its cells and the latch noise.

Run by signoff as a command bench at each corner and die. The offsets come from the offset finder on the
extracted array, at the corner and at typical with the same seed, and the noise from .noise on one gate of
the extracted unit cell at each. Every figure that holds the noise is an estimate.

Sign convention as in the offset finder: a cell with a positive offset reads 1.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np
from scipy import optimize, stats

from . import bisection, cell_offset, corner_flips, latch_noise, netlist, ngspice_session
from .corner_flips import FlipError
from .latch_noise import NoiseError
from .measure import MeasureError
from .netlist import OffsetError
from .waveforms import WaveformError

READS = 7
BITS = 128
ONES_LOW = 0.40
ONES_HIGH = 0.60

# The offsets are bisected within WINDOW noise sigmas of zero, in STEPS halvings, so each comes in a
# bracket of half a sigma and every equation is averaged over it. The last point tried is 3.5 sigmas out,
# where a read errs less than once in 4,000, and a cell beyond it is kept by its side alone.
WINDOW = 4.0
STEPS = 3

# Step limit of the array's releases. The offsets moved by one resolution step at most against 0.2 ns on
# one die at tt (sigma 0.04 mV), and a release that stalls is repeated with half the step.
MAX_STEP = 1e-9


class ModelError(Exception):
    pass


# Equations, per cell, with V the offset and sigma the latch noise (both gates)

def one_probability(offset, noise):
    """Chance that one read gives 1."""
    if not noise > 0:
        raise ModelError(f"the latch noise must be positive, not {noise!r}")
    return stats.norm.cdf(offset / noise)


def read_error(offset, noise):
    """Chance that one read differs from the cell's noiseless bit."""
    return one_probability(-abs(offset), noise)


def masked(error, reads=READS):
    """Chance that the reads do not all agree, so that the mask bit clears."""
    return 1.0 - (1.0 - error) ** reads - error ** reads


def kept_wrong(error, reads=READS):
    """Chance that every read is wrong, so that a wrong bit is kept."""
    return error ** reads


def residual_error(errors, reads=READS):
    """Chance that a kept bit is wrong, over the cells of a die.

    Each cell's read error may be given at several points of its bracket, and each term is averaged there.
    """
    errors = [np.asarray(error, dtype=float) for error in errors]
    kept = sum(float(np.mean((1.0 - error) ** reads + error ** reads)) for error in errors)
    if kept <= 0:
        raise ModelError("no bit of the die is kept")
    return sum(float(np.mean(kept_wrong(error, reads))) for error in errors) / kept


def flip_probability(typical, corner, noise_typical, noise_corner):
    """Chance that a read at the corner differs from a read at typical.

    Each offset may be given at several points of its bracket. The two reads are draws of their own, so the
    chance of a one is averaged on each side apart.
    """
    one_typical = float(np.mean(one_probability(np.asarray(typical, dtype=float), noise_typical)))
    one_corner = float(np.mean(one_probability(np.asarray(corner, dtype=float), noise_corner)))
    return one_corner * (1.0 - one_typical) + one_typical * (1.0 - one_corner)


def ones_outside(one, bits=BITS, low=ONES_LOW, high=ONES_HIGH):
    """Chance that the ones fraction of a die's bits falls outside low to high."""
    if not 0.0 <= one <= 1.0:
        raise ModelError(f"the probability of a one must lie between 0 and 1, not {one!r}")
    below = stats.binom.cdf(math.ceil(low * bits) - 1, bits, one)
    above = stats.binom.sf(math.floor(high * bits), bits, one)
    return below + above


# Die figures

# points at which each equation is averaged over a cell's bracket
BRACKET_POINTS = 8


def bracket(offset):
    """(low, high) of an offset given as a bracket, or as one value."""
    low, high = (offset, offset) if isinstance(offset, (int, float, np.floating)) else offset
    low, high = float(low), float(high)
    if math.isnan(low) or math.isnan(high) or low > high:
        raise ModelError(f"{offset!r} is not an offset or a bracket of one")
    return low, high


def spread(offset, points=BRACKET_POINTS):
    """Points spread evenly over a bracket, where its offset is equally likely to lie.

    A bracket that is open on one side stands at its infinite end: such a cell lies beyond the window,
    where a read errs less than once in 4,000.
    """
    low, high = bracket(offset)
    if math.isinf(low) or math.isinf(high) or low == high:
        return np.array([high if math.isinf(high) else low])
    return low + (np.arange(points) + 0.5) * (high - low) / points


@dataclass
class Die:
    """Offsets of every cell at typical and at the corner, in volts, and the latch noise at each.

    Each offset is a bracket (low, high) from the bisection, or a single value, and every equation of a
    cell is averaged over its bracket.
    """
    typical: dict
    corner: dict
    noise_typical: float
    noise_corner: float

    def __post_init__(self):
        if set(self.typical) != set(self.corner):
            raise ModelError("the typical and corner offsets hold different cells")
        if not self.typical:
            raise ModelError("the die holds no cells")
        for name, offsets in (("typical", self.typical), ("corner", self.corner)):
            for key, value in offsets.items():
                try:
                    bracket(value)
                except (ModelError, TypeError, ValueError) as error:
                    raise ModelError(f"the {name} offset of {key} is not a number: {value!r}") from error
        for name in ("noise_typical", "noise_corner"):
            value = getattr(self, name)
            if not (value > 0 and math.isfinite(value)):
                raise ModelError(f"{name} must be a positive voltage, not {value!r}")

    @property
    def errors(self):
        """Each cell's read error at the points of its bracket."""
        return [read_error(spread(value), self.noise_corner) for value in self.corner.values()]

    @property
    def masked_fraction(self):
        return sum(float(np.mean(masked(error))) for error in self.errors) / len(self.corner)

    @property
    def residual_error(self):
        return residual_error(self.errors)

    @property
    def model_flips(self):
        return sum(flip_probability(spread(self.typical[key]), spread(self.corner[key]), self.noise_typical,
                                    self.noise_corner) for key in self.corner) / len(self.corner)

    def one_probabilities(self):
        return {key: float(np.mean(one_probability(spread(value), self.noise_corner)))
                for key, value in self.corner.items()}


def interval_normal(brackets):
    """Mean and sigma of offsets known only by their brackets, some open on one side (maximum likelihood)."""
    lows = np.array([bracket(value)[0] for value in brackets])
    highs = np.array([bracket(value)[1] for value in brackets])
    closed = np.isfinite(lows) & np.isfinite(highs)
    if closed.sum() < 3:
        raise ModelError(f"only {int(closed.sum())} cells have a closed bracket, too few for a sigma")
    scale = float(np.max(np.abs(np.concatenate([lows[np.isfinite(lows)], highs[np.isfinite(highs)]]))))

    # in units of the widest bracket end
    def cost(parameters):
        mean, log_sigma = parameters
        sigma = math.exp(log_sigma)
        upper = stats.norm.cdf((highs / scale - mean) / sigma)
        lower = stats.norm.cdf((lows / scale - mean) / sigma)
        return -float(np.sum(np.log(np.maximum(upper - lower, 1e-300))))

    middles = (lows[closed] + highs[closed]) / 2 / scale
    found = optimize.minimize(cost, [float(np.mean(middles)), 0.0], method="Nelder-Mead",
                              options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 2000})
    if not found.success:
        raise ModelError(f"the fit of the offset distribution failed: {found.message}")
    return found.x[0] * scale, math.exp(found.x[1]) * scale


def figures(die, corner_bits, typical_bits, window):
    """What the model bench prints, from one die and the plain array's bits at the corner and at typical."""
    if set(corner_bits) != set(die.corner) or set(typical_bits) != set(die.corner):
        raise ModelError("the plain array's bits and the offsets hold different cells")
    mean, sigma = interval_normal(list(die.corner.values()))
    flips = sum(1 for key in corner_bits if corner_bits[key] != typical_bits[key]) / len(corner_bits)
    middles = {name: {key: sum(bracket(value)) / 2 for key, value in offsets.items()}
               for name, offsets in (("typical", die.typical), ("corner", die.corner))}
    both = [key for key in die.corner
            if all(math.isfinite(middles[name][key]) and abs(middles[name][key]) < window for name in middles)]
    found = {
        "masked_fraction": die.masked_fraction,
        "flip_gap_pp": abs(die.model_flips - flips) * 100,
        "residual_error": die.residual_error,
        "offset_sigma_mv": sigma * 1e3,
        "noise_mv": die.noise_corner * 1e3,
        "model_flip_pct": die.model_flips * 100,
        "transistor_flip_pct": flips * 100,
        "offset_mean_mv": mean * 1e3,
        "cells_in_window": sum(1 for value in middles["corner"].values() if math.isfinite(value)),
        "window_mv": window * 1e3,
        "noise_typical_mv": die.noise_typical * 1e3,
    }
    if len(both) >= 3:
        found["change_sigma_mv"] = bisection.sigma([middles["corner"][key] - middles["typical"][key]
                                                        for key in both]) * 1e3
    return found


# Flips without noise, and dies that flip too many bits

FLIP_LIMIT = 0.10


def noiseless_flips(die):
    """Fraction of cells whose offset lies on the other side of balance at the corner than at typical."""
    sides = [(sum(bracket(die.typical[key])) > 0) != (sum(bracket(die.corner[key])) > 0) for key in die.corner]
    return sum(sides) / len(sides)


def cell_flip_chance(mean, sigma, shift, change_sigma):
    """Chance that a cell drawn from the die's offsets changes side between typical and the corner.

    The offset at typical is normal (mean, sigma), and the change to the corner is normal (shift,
    change_sigma) and independent of it, the same for every cell.
    """
    if not (sigma > 0 and change_sigma >= 0 and all(map(math.isfinite, (mean, sigma, shift, change_sigma)))):
        raise ModelError(f"an offset sigma of {sigma!r} V and a change sigma of {change_sigma!r} V give no flips")
    if change_sigma == 0:
        return float(abs(stats.norm.cdf(-mean / sigma) - stats.norm.cdf(-(mean + shift) / sigma)))
    corner_sigma = math.hypot(sigma, change_sigma)
    both_low = stats.multivariate_normal(mean=[mean, mean + shift],
                                         cov=[[sigma ** 2, sigma ** 2], [sigma ** 2, corner_sigma ** 2]]).cdf([0.0, 0.0])
    low_typical = stats.norm.cdf(-mean / sigma)
    low_corner = stats.norm.cdf(-(mean + shift) / corner_sigma)
    return float(max(low_typical + low_corner - 2 * both_low, 0.0))


def flips_over(chance, bits=BITS, limit=FLIP_LIMIT):
    """Chance that more than limit of a die's bits flip, each bit on its own with the same chance."""
    if not 0.0 <= chance <= 1.0:
        raise ModelError(f"the chance of a flip must lie between 0 and 1, not {chance!r}")
    return float(stats.binom.sf(math.floor(limit * bits), bits, chance))


def change_from_flips(mean, sigma, shift, flips):
    """The change sigma that gives a cell the chance flips of changing side, zero where the shift alone does."""
    if cell_flip_chance(mean, sigma, shift, 0.0) >= flips:
        return 0.0
    high = sigma
    while cell_flip_chance(mean, sigma, shift, high) < flips:
        high *= 2
        if high > 1e3 * sigma:
            raise ModelError(f"no change sigma gives {flips:.4g} of the cells a flip")
    return optimize.brentq(lambda change: cell_flip_chance(mean, sigma, shift, change) - flips, 0.0, high,
                           xtol=1e-9 * sigma)


def flip_figures(die, found, systematic_typical, systematic_corner):
    """Noiseless flips, the noise's share of the model's flips, and the chance of a die past the flip limit.

    The die's offsets scatter about the cell's systematic offset at typical with the sigma fitted at the
    corner, the common shift is the change of the systematic offset, and the random change has the sigma
    that the die's cells near balance show. Where fewer than three cells lie near balance at both corners
    (at slow_cold the window is under 3 mV), the change sigma is the one that gives the die's own
    noiseless flips.
    """
    noiseless = noiseless_flips(die)
    shift = systematic_corner - systematic_typical
    sigma = found["offset_sigma_mv"] * 1e-3
    if "change_sigma_mv" in found:
        change, source = found["change_sigma_mv"] * 1e-3, 0
    else:
        change, source = change_from_flips(systematic_typical, sigma, shift, noiseless), 1
    chance = cell_flip_chance(systematic_typical, sigma, shift, change)
    return {
        "noiseless_flip_pct": noiseless * 100,
        "noise_flip_share_pp": (die.model_flips - noiseless) * 100,
        "common_shift_mv": shift * 1e3,
        "flip_change_sigma_mv": change * 1e3,
        "change_from_flips": source,
        "cell_flip_chance_pct": chance * 100,
        "dies_over_flip_limit": flips_over(chance),
    }


# Simulations

def offsets(folder, header_text, netlist_text, noise, first=None):
    """Offsets of every core cell, exact within WINDOW noise sigmas, the bench that found them, and its bits at zero.

    The bench is array_eval's whole circuit, so the bisection draws the die that array_eval draws from the
    same seed. first gives the decisions at zero offset where array_eval has already made them.
    """
    bench = ngspice_session.release_bench(folder, header_text, netlist_text, max_step=MAX_STEP)
    keys = [cell.key for cell in bench.cells]
    with ngspice_session.Session(bench) as session:
        zero = first if first is not None else session.decide({key: 0.0 for key in keys})
        span = WINDOW * noise
        found = bisection.bisect(session.decide, keys, span=span, resolution=span / 2 ** STEPS * (1 + 1e-9),
                                 open_ends=True, first=zero)
    return {key: (offset.low, offset.high) for key, offset in found.items()}, bench, zero


def array_bits(folder, header_path, netlist_path):
    """array_eval's bits of the die, one release of its deck as corner_flips runs it, by cell."""
    bits, _ = corner_flips.simulate(folder, corner_flips.write_deck(folder, header_path, netlist_path))
    return {f"xr{row}c{column}": bool(bits[row, column]) for row in range(bits.shape[0])
            for column in range(bits.shape[1])}


def without_mismatch(header_text):
    """The header with the mismatch sections of its model files left out."""
    lines = []
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].endswith("_mismatch"):
            line = f"{words[0]} {words[1]} {words[2][:-len('_mismatch')]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_cells(path, die, bench):
    """Each core cell's offsets and the chance of a one at the corner, for the datasheet and the stand-in."""
    ones = die.one_probabilities()
    with open(path, "w") as handle:
        handle.write(f"# noise_typical_mv {die.noise_typical * 1e3:.6f} noise_corner_mv {die.noise_corner * 1e3:.6f}\n")
        handle.write("cell row column typical_mv corner_mv p_one\n")
        for cell in bench.cells:
            typical, corner = (sum(bracket(offsets[cell.key])) / 2 for offsets in (die.typical, die.corner))
            handle.write(f"{cell.key} {cell.row} {cell.column} {typical * 1e3:.5f} {corner * 1e3:.5f} "
                         f"{ones[cell.key]:.9e}\n")


def read_cells(path):
    """{(row, column): p_one} from a cells table that write_cells made."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split() != ["cell", "row", "column", "typical_mv", "corner_mv", "p_one"]:
        raise ModelError(f"{path} has no header line of cell, row, column, typical_mv, corner_mv and p_one")
    cells = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row, column, one = int(words[1]), int(words[2]), float(words[5])
        except (IndexError, ValueError) as error:
            raise ModelError(f"{path} line {number} is not a cell: {line!r}") from error
        if not 0.0 <= one <= 1.0:
            raise ModelError(f"{path} line {number}: p_one {one!r} is not a probability")
        if (row, column) in cells:
            raise ModelError(f"{path} line {number}: row {row} column {column} appears twice")
        cells[row, column] = one
    expected = {(row, column) for row in range(netlist.ROWS) for column in range(netlist.COLUMNS)}
    if set(cells) != expected:
        missing = sorted(expected - set(cells))
        raise ModelError(f"{path} does not hold every cell of the array once (first missing: {missing[:1]})")
    return cells


def export(cells_path, out_path, source):
    """The controller testbench's stand-in cells: the chance of a one at each read, in parts per million."""
    cells = read_cells(cells_path)
    with open(out_path, "w") as handle:
        handle.write(f"# Generated by python3 -m etaprint.model export from {source}\n")
        handle.write("# The chance of a one at each read of each cell, from the model at that corner and die.\n")
        handle.write("# row column p_one_ppm\n")
        for (row, column), one in sorted(cells.items()):
            handle.write(f"{row} {column} {round(one * 1e6)}\n")


def run(folder, header_path, netlist_path, corner):
    with open(header_path) as handle:
        header_text = handle.read()
    with open(netlist_path) as handle:
        netlist_text = handle.read()
    vdd, temp = corner_flips.typical_corner()
    typical_text = corner_flips.typical_header(header_text, vdd, temp)
    with open(os.path.join(folder, "typical_header.spice"), "w") as handle:
        handle.write(typical_text)
    at_typical = corner == "tt"

    # latch noise of a cell without mismatch, at each
    noise_corner = latch_noise.measure(os.path.join(folder, "noise_corner"), without_mismatch(header_text),
                                       netlist_text)
    noise_typical = noise_corner if at_typical else latch_noise.measure(
        os.path.join(folder, "noise_typical"), without_mismatch(typical_text), netlist_text)

    # array_eval's bits and the offsets at each, one die
    # At the corner the bisection makes its own decisions at zero, which must equal array_eval's. At typical
    # it starts from array_eval's, which the run at tt checks in the same way.
    corner_bits = array_bits(os.path.join(folder, "array_corner"), header_path, netlist_path)
    corner_offsets, corner_bench, zero_bits = offsets(os.path.join(folder, "offsets_corner"), header_text,
                                                      netlist_text, noise_corner.noise_v)
    if set(corner_bits) != set(zero_bits):
        raise ModelError("array_eval and the offset finder's bench hold different core cells")
    # A cell within one bracket of balance may be decided by the solver, whose tolerance moves offsets by
    # tenths of a millivolt, so only a cell that lies further out counts as a difference of the copy. Any
    # difference also reaches flip_gap_pp, through the transistor flips.
    differ = [key for key in corner_offsets if corner_bits[key] != zero_bits[key]]
    copy_differs = sum(1 for key in differ if 0.0 not in corner_offsets[key])
    if at_typical:
        typical_offsets, typical_bench, typical_bits = corner_offsets, corner_bench, corner_bits
    else:
        typical_path = os.path.join(folder, "typical_header.spice")
        typical_bits = array_bits(os.path.join(folder, "array_typical"), typical_path, netlist_path)
        typical_offsets, typical_bench, _ = offsets(os.path.join(folder, "offsets_typical"), typical_text,
                                                    netlist_text, noise_typical.noise_v, first=typical_bits)

    die = Die(typical_offsets, corner_offsets, noise_typical.noise_v, noise_corner.noise_v)
    write_cells(os.path.join(folder, "cells.txt"), die, corner_bench)
    found = figures(die, corner_bits, typical_bits, WINDOW * noise_corner.noise_v)
    found["ones_outside"] = ones_outside(float(stats.norm.cdf(noise_corner.offset_v * 1e3 / found["offset_sigma_mv"])))
    found.update(flip_figures(die, found, noise_typical.offset_v, noise_corner.offset_v))
    found["systematic_mv"] = noise_corner.offset_v * 1e3
    found["tau_ps"] = noise_corner.tau_s * 1e12
    found["decisions"] = corner_bench.runs + (0 if at_typical else typical_bench.runs)
    found["copy_differs"] = copy_differs
    found["copy_differs_at_balance"] = len(differ) - copy_differs
    found["copy_agrees"] = len(corner_bits) - len(differ)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model of one die, as a signoff command bench, or its export")
    commands = parser.add_subparsers(dest="command")
    stand_in = commands.add_parser("export", help="write the controller testbench's stand-in cells from a model run")
    stand_in.add_argument("run", help="a model run folder, which holds cells.txt")
    stand_in.add_argument("out")
    stand_in.add_argument("--source", help="how the file names the run, its folder by default")
    args = parser.parse_args(argv)

    if args.command == "export":
        try:
            export(os.path.join(args.run, "cells.txt"), args.out, args.source or os.path.normpath(args.run))
        except ModelError as error:
            print(f"model export failed: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"the model needs {error.args[0]} from signoff", file=sys.stderr)
        return 1
    try:
        figures = run(folder, header_path, netlist_path, corner)
    except (OSError, ModelError, OffsetError, NoiseError, FlipError, WaveformError, MeasureError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cell_offset.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
