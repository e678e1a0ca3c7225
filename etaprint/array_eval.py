"""Figures of one release of the array: fraction of ones and the slowest cell's resolution."""

import os
import sys

import numpy as np

from . import measure
from .measure import COLUMNS, ROWS, MeasureError
from .waveforms import WaveformError, read


def supply(waves):
    return measure.bench_supply(waves, "xip.vddi")


def release_time(waves, vdd):
    return measure.single_release(waves, "xip.rst", vdd)


def final_bits(waves):
    """Latch states at the end of the table, row by row."""
    bits = np.zeros((ROWS, COLUMNS), dtype=bool)
    for row in range(ROWS):
        for column in range(COLUMNS):
            cell = f"xip.xarray.xr{row}c{column}"
            bits[row, column] = measure.latch_bit(waves[f"{cell}_q"][-1], waves[f"{cell}_qb"][-1])
    return bits


def resolve_times(waves, release, vdd):
    times = np.zeros((ROWS, COLUMNS))
    for row in range(ROWS):
        for column in range(COLUMNS):
            cell = f"xip.xarray.xr{row}c{column}"
            times[row, column] = measure.resolve_time(
                waves.time, waves[f"{cell}_q"], waves[f"{cell}_qb"], release, vdd / 2)
    return times


def lowest_node(waves):
    """The most negative voltage on any Q or QB, which the release edge kicks below ground."""
    lowest = np.inf
    for row in range(ROWS):
        for column in range(COLUMNS):
            cell = f"xip.xarray.xr{row}c{column}"
            lowest = min(lowest, float(np.min(waves[f"{cell}_q"])), float(np.min(waves[f"{cell}_qb"])))
    return lowest


def figures(waves):
    vdd = supply(waves)
    release = release_time(waves, vdd)
    return final_bits(waves), resolve_times(waves, release, vdd)


def evaluate(path):
    return figures(read(path))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        measure.check_operating_point(os.path.join(folder, "run.log"))
        waves = read(os.path.join(folder, "array.txt"))
        bits, times = figures(waves)
        kick = lowest_node(waves)
    except (WaveformError, MeasureError) as error:
        print(f"array evaluation failed: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "bits.txt"), "w") as handle:
        handle.write(measure.bits_as_text(bits) + "\n")
    print(f"ones_fraction = {measure.ones_fraction(bits):.6f}")
    print(f"resolve_ps = {np.max(times) * 1e12:.2f}")
    print(f"resolve_median_ps = {np.median(times) * 1e12:.2f}")
    print(f"latch_kick_v = {kick:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
