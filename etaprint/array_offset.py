"""Systematic offset of every core cell of a drawn array, without mismatch, under array_release's own circuit.

The offset finder's bench copy of the extracted array gets the drivers, column buffers and header of
the array's release deck in place of the finder's ideal supply, and every cell is bisected at once in one
ngspice session. The bracket is narrow to fit the budget, so a cell beyond it is reported as beyond.
"""

import argparse
import math
import os
import re
import sys

from . import bench_copy, bisection, measure, ngspice_session
from .cell_offset import cpu_seconds
from .measure import COLUMNS, ROWS, MeasureError
from .netlist import CORE_CELL, SUFFIXES, OffsetError, logical_lines
from .ngspice_session import Session

ROOT = bench_copy.ROOT
DECK = os.path.join(ROOT, "bench", "array_release.sp")

# A bracket of 4 mV either side holds the edge cells (about 1.4 mV at tt) and still fails the 1 mV
# row on any cell beyond it. A 1/16 mV interval gives each value to 0.03 mV in seven releases.
SPAN = 4e-3
RESOLUTION = 62.5e-6

# the release deck's own step limit
MAX_STEP = 1e-9


def release_deck(path):
    """The array's instance line and the body that its release deck includes, with $ROOT resolved."""
    try:
        with open(path) as handle:
            lines = logical_lines(handle.read())
    except OSError as error:
        raise OffsetError(f"cannot read the release deck {path}: {error.strerror}") from error
    arrays = [line for line in lines if line.lower().startswith("xarray ")]
    bodies = [line.split()[1] for line in lines if line.lower().startswith(".include ") and "$ROOT/" in line]
    if len(arrays) != 1 or len(bodies) != 1:
        raise OffsetError(f"{path} has {len(arrays)} XARRAY lines and {len(bodies)} includes from $ROOT, "
                          "one of each was expected")
    body_path = bodies[0].replace("$ROOT", ROOT)
    try:
        with open(body_path) as handle:
            body = handle.read()
    except OSError as error:
        raise OffsetError(f"cannot read the release body {body_path}: {error.strerror}") from error
    return arrays[0] + "\n", body.replace("$ROOT", ROOT)


def circuit_only(text):
    """The body without its .control section, which the finder replaces with its own transients."""
    kept, inside = [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and not word.startswith(".end"):
            kept.append(line)
    if inside:
        raise OffsetError("the release body has a .control section without .endc")
    return "\n".join(kept) + "\n"


def seconds(text):
    found = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)s?", text.lower())
    if not found:
        raise OffsetError(f"not a time: {text}")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def release_time(stimulus):
    """The time at which the cell_rst source starts to fall, from its pwl in the body."""
    found = [line for line in logical_lines(stimulus) if line.lower().startswith("vcell_rst ")]
    if len(found) != 1:
        raise OffsetError(f"the release body has {len(found)} VCELL_RST sources, one was expected")
    points = re.search(r"pwl\s*\(([^)]*)\)", found[0], re.IGNORECASE)
    if not points:
        raise OffsetError(f"VCELL_RST is not a pwl source: {found[0]}")
    words = points[1].split()
    if len(words) < 4 or len(words) % 2:
        raise OffsetError(f"VCELL_RST has no pairs of time and level: {found[0]}")
    pairs = list(zip(words[0::2], words[1::2]))
    for (time, level), (_, following) in zip(pairs, pairs[1:]):
        if level != following:
            return seconds(time)
    raise OffsetError(f"VCELL_RST never changes level: {found[0]}")


def is_edge(row, column):
    return row in (0, ROWS - 1) or column in (0, COLUMNS - 1)


def figures(offsets, span=SPAN):
    """Largest magnitude over inner and edge core cells, column means and the count beyond the bracket.

    A cell beyond the bracket has an infinite offset. It counts at the bracket's edge, so it still fails
    a row tighter than the bracket, and the column means hold it at that edge too.
    """
    cells = {}
    for key, value in offsets.items():
        match = CORE_CELL.search(key)
        if not match:
            raise OffsetError(f"{key} is not a core cell named like xr0c0")
        row, column = int(match[1]), int(match[2])
        if not (0 <= row < ROWS and 0 <= column < COLUMNS) or (row, column) in cells:
            raise OffsetError(f"{key} is outside the {ROWS} x {COLUMNS} core or given twice")
        if math.isnan(value):
            raise OffsetError(f"{key} has no offset")
        cells[row, column] = value
    if len(cells) != ROWS * COLUMNS:
        raise OffsetError(f"{len(cells)} core cells have an offset, {ROWS * COLUMNS} were expected")

    clipped = {place: max(-span, min(span, value)) for place, value in cells.items()}
    inner = [abs(value) for (row, column), value in clipped.items() if not is_edge(row, column)]
    edge = [abs(value) for (row, column), value in clipped.items() if is_edge(row, column)]
    means = [sum(clipped[row, column] for row in range(ROWS)) / ROWS for column in range(COLUMNS)]
    beyond = sum(1 for value in cells.values() if math.isinf(value))
    return {"core": max(inner), "edge": max(edge), "means": means, "beyond": beyond}


def bisect_cells(decide, keys, span=SPAN, resolution=RESOLUTION):
    return bisection.bisect(decide, keys, span=span, resolution=resolution, open_ends=True)


def run(folder, header_text, netlist_text, deck=DECK, span=SPAN, resolution=RESOLUTION):
    top, body = release_deck(deck)
    stimulus = circuit_only(body)
    end = release_time(stimulus) + bench_copy.SETTLE
    bench = ngspice_session.Bench(folder, header_text, netlist_text, single=False, stimulus=stimulus, end=end,
                                  max_step=MAX_STEP, top=top)
    keys = [cell.key for cell in bench.cells]
    with Session(bench) as session:
        found = bisect_cells(session.decide, keys, span, resolution)
    bisection.write_offsets(os.path.join(folder, "offsets.txt"), bench, found)
    return bench


def report(table, span=SPAN):
    """Figures from the offsets table that run() wrote."""
    offsets = bisection.read_offsets(table)
    return figures(offsets, span)


def main(argv=None):
    parser = argparse.ArgumentParser(description="systematic offset of every core cell of a drawn array")
    parser.add_argument("deck", nargs="?", default=DECK, help="the array's release deck")
    args = parser.parse_args(argv)
    try:
        folder, header_text, netlist_text = measure.signoff_texts("array offset")
        if "_mismatch" in header_text:
            raise OffsetError("the header loads mismatch models; this bench measures the array without mismatch")
        bench = run(os.path.join(folder, "finder"), header_text, netlist_text, args.deck)
        found = report(os.path.join(folder, "finder", "offsets.txt"))
    except (OSError, OffsetError, MeasureError) as error:
        print(f"array offset failed: {error}", file=sys.stderr)
        return 1

    print(f"core_systematic_mv = {found['core'] * 1e3:.4f}")
    print(f"edge_systematic_mv = {found['edge'] * 1e3:.4f}")
    for column, mean in enumerate(found["means"]):
        print(f"column{column}_mean_mv = {mean * 1e3:.4f}")
    print(f"beyond_bracket = {found['beyond']}")
    print(f"runs = {bench.runs}")
    print(f"retries = {bench.retries}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
