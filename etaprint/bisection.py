"""Offsets of many cells bisected together, and the tables and statistics of a die's offsets."""

import math
from dataclasses import dataclass

from .netlist import OffsetError


@dataclass
class Offset:
    low: float
    high: float

    @property
    def value(self):
        return 0.5 * (self.low + self.high)


def bisect(decide, keys, centre=None, span=0.256, resolution=1e-4, open_ends=False, first=None):
    """Offsets of every cell in volts, all bisected together: one call of decide per step.

    decide({cell: volts}) returns {cell: True where the cell resolved to 1}. A cell reads 1 below its offset.
    Each interval starts at centre and ends resolution wide; an end that was never seen to read its side is
    tried once at the end, and a cell that reads the same there fails. With open_ends, such a cell's offset
    is known only to lie beyond the span instead, and its far end is infinite. first gives the decisions at
    the centre where they are already known.
    """
    centre = centre or {key: 0.0 for key in keys}
    bits = first if first is not None else decide({key: centre[key] for key in keys})
    if set(bits) != set(keys):
        raise OffsetError("the first decisions do not cover the cells to bisect")
    low = {key: centre[key] if bits[key] else centre[key] - span for key in keys}
    high = {key: centre[key] + span if bits[key] else centre[key] for key in keys}
    seen_low = {key: bits[key] for key in keys}
    seen_high = {key: not bits[key] for key in keys}

    steps = max(0, math.ceil(math.log2(span / resolution)))
    for _ in range(steps):
        middle = {key: 0.5 * (low[key] + high[key]) for key in keys}
        bits = decide(middle)
        for key in keys:
            if bits[key]:
                low[key], seen_low[key] = middle[key], True
            else:
                high[key], seen_high[key] = middle[key], True

    unseen = [key for key in keys if not (seen_low[key] and seen_high[key])]
    if unseen and open_ends:
        return {key: Offset(low[key] if seen_low[key] else -math.inf, high[key] if seen_high[key] else math.inf)
                for key in keys}
    if unseen:
        ends = {key: (low[key] if not seen_low[key] else high[key]) if key in unseen else 0.5 * (low[key] + high[key])
                for key in keys}
        bits = decide(ends)
        stuck = [key for key in unseen if bits[key] != (not seen_low[key])]
        if stuck:
            raise OffsetError(
                f"the bisection never brackets {', '.join(stuck[:8])}{' and more' if len(stuck) > 8 else ''}: "
                f"each resolves the same way from {centre[stuck[0]] - span:+.4f} to {centre[stuck[0]] + span:+.4f} V")
    return {key: Offset(low[key], high[key]) for key in keys}


def find(bench, centre=None, span=0.256, resolution=1e-4):
    keys = [cell.key for cell in bench.cells]
    return bisect(bench.decide, keys, centre, span, resolution)


def write_offsets(path, bench, offsets):
    with open(path, "w") as handle:
        handle.write("cell row column offset_mv low_mv high_mv\n")
        for cell in bench.cells:
            offset = offsets[cell.key]
            handle.write(f"{cell.key} {cell.row} {cell.column} {offset.value * 1e3:.5f} "
                         f"{offset.low * 1e3:.5f} {offset.high * 1e3:.5f}\n")


def read_offsets(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise OffsetError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split()[:4] != ["cell", "row", "column", "offset_mv"]:
        raise OffsetError(f"{path} has no header line of cell, row, column and offset_mv")
    offsets = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            offsets[words[0]] = float(words[3]) * 1e-3
        except (IndexError, ValueError) as error:
            raise OffsetError(f"{path} line {number} is not a cell and its offset: {line!r}") from error
    if not offsets:
        raise OffsetError(f"{path} holds no cells")
    return offsets


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def share(every, pair):
    """Share of the offset variance that the devices outside the pair add, from one die bisected twice.

    Both runs draw the same numbers, so each cell's difference is what the other devices add to it.
    """
    if set(every) != set(pair):
        raise OffsetError("the two tables hold different cells")
    keys = sorted(every)
    if len(keys) < 3:
        raise OffsetError("a share needs at least three cells")
    added = sigma([every[key] - pair[key] for key in keys]) ** 2
    return added / sigma([every[key] for key in keys]) ** 2


