"""Figures of one release of the drawn array, read through its ports: fraction of ones and the slowest read."""

import os
import sys

import numpy as np

from . import measure
from .measure import COLUMNS, ROWS, MeasureError
from .waveforms import WaveformError, read


def supply(waves):
    return measure.bench_supply(waves, "vddi")


def release_time(waves, vdd):
    return measure.single_release(waves, "rst", vdd)


def read_window(waves, row, release, vdd):
    """Rise and fall of the row line's one read pulse after the release."""
    line = waves[f"rwl{row}"]
    rises = measure.crossings(waves.time, line, vdd / 2, rising=True)
    falls = measure.crossings(waves.time, line, vdd / 2, rising=False)
    rises, falls = rises[rises > release], falls[falls > release]
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"row line {row} has {rises.size} rises and {falls.size} falls after the release, "
                           "one read pulse was expected")
    return float(rises[0]), float(falls[0])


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


def evaluate(path):
    waves = read(path)
    vdd = supply(waves)
    release = release_time(waves, vdd)
    bits = np.zeros((ROWS, COLUMNS), dtype=bool)
    times = np.zeros((ROWS, COLUMNS))
    for row in range(ROWS):
        window = read_window(waves, row, release, vdd)
        for column in range(COLUMNS):
            bits[row, column], times[row, column] = read_bit(waves, row, column, window, vdd)
    return bits, times


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        measure.check_operating_point(os.path.join(folder, "run.log"))
        bits, times = evaluate(os.path.join(folder, "array.txt"))
    except (WaveformError, MeasureError) as error:
        print(f"array release failed: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "bits.txt"), "w") as handle:
        handle.write(measure.bits_as_text(bits) + "\n")
    print(f"ones_fraction = {measure.ones_fraction(bits):.6f}")
    print(f"read_ps = {np.max(times) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
