"""Figures of one release of a drawn array through its drivers, read through the array's ports."""

import os
import sys

import numpy as np

from . import measure
from .measure import COLUMNS, ROWS, MeasureError
from .waveforms import WaveformError, read

# A read ends as a falling row line or pre_n crosses this fraction of the supply. It sits below VDDI
# at its deepest droop and above the level at which the precharge pMOS starts to conduct.
READ_END = 0.8

# window after the release in which the droop of VDDI is taken, seconds
DROOP_WINDOW = 10e-9


def supply(waves):
    return measure.bench_supply(waves, "vddi")


def release_time(waves, vdd):
    return measure.single_release(waves, "rst", vdd)


def first_fall(waves, node, level, after):
    falls = measure.crossings(waves.time, waves[node], level, rising=False)
    falls = falls[falls > after]
    return float(falls[0]) if falls.size else None


def read_window(waves, row, release, vdd):
    """Start and end of a row's one read after the release.

    The read starts as the row line rises through half the supply. It ends as the row line or pre_n
    starts to fall, whichever comes first, because both move on the same clock edge and the
    precharge restores the discharged line once pre_n is down.
    """
    line = waves[f"rwl{row}"]
    rises = measure.crossings(waves.time, line, vdd / 2, rising=True)
    falls = measure.crossings(waves.time, line, vdd / 2, rising=False)
    rises, falls = rises[rises > release], falls[falls > release]
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"row line {row} has {rises.size} rises and {falls.size} falls after the release, "
                           "one read pulse was expected")
    start = float(rises[0])
    ends = [time for time in (first_fall(waves, f"rwl{row}", READ_END * vdd, start),
                              first_fall(waves, "pre_n", READ_END * vdd, start)) if time is not None]
    if not ends:
        raise MeasureError(f"neither row line {row} nor pre_n falls after the read of row {row} starts")
    return start, min(ends)


def read_bit(waves, row, column, window, vdd):
    """The bit and its read time. A one discharges BL and a zero BLB, while the other line stays precharged."""
    start, sample = window
    lines = {name: waves[f"{name}{column}"] for name in ("bl", "blb")}
    levels = {name: measure.value_at(waves.time, line, sample) for name, line in lines.items()}
    low, high = sorted(levels, key=levels.get)
    if levels[high] - levels[low] < vdd / 2:
        raise MeasureError(f"row {row} column {column}: BL at {levels['bl']:.3f} V and BLB at "
                           f"{levels['blb']:.3f} V at the sample do not split by half the supply")
    inside = (waves.time >= start) & (waves.time <= sample)
    falls = measure.crossings(waves.time[inside], lines[low][inside], vdd / 2, rising=False)
    if falls.size == 0:
        raise MeasureError(f"row {row} column {column}: {low.upper()} did not fall through half the supply")
    return low == "bl", float(falls[0] - start)


def fall_time(waves, node, vdd, after=0.0):
    """10 to 90% fall of a node's first fall after a time."""
    upper = first_fall(waves, node, 0.9 * vdd, after)
    lower = first_fall(waves, node, 0.1 * vdd, after)
    if upper is None or lower is None or lower < upper:
        raise MeasureError(f"{node} does not fall from 90% to 10% of the supply after {after:.4g} s")
    return lower - upper


def supply_figures(waves, release):
    """VDDI as RST falls, and its deepest droop below that within the window after it."""
    at_release = measure.value_at(waves.time, waves["vddi"], release)
    after = (waves.time >= release) & (waves.time <= release + DROOP_WINDOW)
    return at_release, at_release - float(np.min(waves["vddi"][after]))


def evaluate_waves(waves, vdd=None):
    vdd = vdd or supply(waves)
    release = release_time(waves, vdd)
    bits = np.zeros((ROWS, COLUMNS), dtype=bool)
    times = np.zeros((ROWS, COLUMNS))
    for row in range(ROWS):
        window = read_window(waves, row, release, vdd)
        for column in range(COLUMNS):
            bits[row, column], times[row, column] = read_bit(waves, row, column, window, vdd)
    return bits, times


def evaluate(path, vdd=None):
    """Bits and read times of a table, at the given supply or else the corner's."""
    return evaluate_waves(read(path), vdd)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        measure.check_operating_point(os.path.join(folder, "run.log"))
        waves = read(os.path.join(folder, "array.txt"))
        bits, times = evaluate_waves(waves)
        vdd = supply(waves)
        release = release_time(waves, vdd)
        fall = fall_time(waves, "rst", vdd)
        vddi, droop = supply_figures(waves, release)
    except (WaveformError, MeasureError) as error:
        print(f"array release failed: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "bits.txt"), "w") as handle:
        handle.write(measure.bits_as_text(bits) + "\n")
    print(f"ones_fraction = {measure.ones_fraction(bits):.6f}")
    print(f"read_ps = {np.max(times) * 1e12:.2f}")
    print(f"rst_fall_ps = {fall * 1e12:.2f}")
    print(f"vddi_at_release_v = {vddi:.4f}")
    print(f"vddi_droop_mv = {droop * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
