"""Read check of the start-up bench: streamed words against the latch states of every evaluation."""

import os
import sys

import numpy as np

from . import measure
from .measure import COLUMNS, EVALUATIONS_PER_START, ROWS, MeasureError
from .waveforms import WaveformError, Waveforms, read

# samples are taken this long before an edge, clear of the edge's own delay
SETTLED_S = 10e-9


def stream_captures(waves, half):
    """Host capture edges: the rising clock edges that end each cycle of id_valid."""
    time = waves.time
    rises = measure.crossings(time, waves["id_valid"], half, rising=True)
    falls = measure.crossings(time, waves["id_valid"], half, rising=False)
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"id_valid rose {rises.size} and fell {falls.size} times; one strobe of eight words was expected")
    clock = measure.crossings(time, waves["clk"], half, rising=True)
    # The strobe follows the edges that launch it by a few ns, and the table's grid blurs that, so the
    # window is shifted by half a period: it keeps the eight edges that end a valid cycle and drops the
    # edge that launched the first word.
    period = np.median(np.diff(clock))
    edges = clock[(clock > rises[0] + period / 2) & (clock < falls[0] + period / 2)]
    if edges.size != ROWS:
        raise MeasureError(f"{edges.size} clock edges fall inside id_valid, {ROWS} were expected")
    return edges


def sample_bits(waves, prefix, count, when, half):
    return np.array([measure.value_at(waves.time, waves[f"{prefix}{i}"], when) > half for i in range(count)])


def streamed(waves, half):
    words = np.zeros((ROWS, COLUMNS), dtype=bool)
    masks = np.zeros((ROWS, COLUMNS), dtype=bool)
    for expected_row, edge in enumerate(stream_captures(waves, half)):
        when = edge - SETTLED_S
        row_bits = sample_bits(waves, "id_row", 3, when, half)
        row = int(sum(int(bit) << i for i, bit in enumerate(row_bits)))
        if row != expected_row:
            raise MeasureError(f"word {expected_row} was streamed as row {row}")
        words[row] = sample_bits(waves, "id_word", COLUMNS, when, half)
        masks[row] = sample_bits(waves, "id_mask", COLUMNS, when, half)
    return words, masks


def evaluation_ends(waves, half):
    """Evaluation k starts where the cell reset falls and ends where it rises again."""
    falls = measure.crossings(waves.time, waves["ctl_cell_rst"], half, rising=False)
    if falls.size != EVALUATIONS_PER_START:
        raise MeasureError(f"cell reset fell {falls.size} times, {EVALUATIONS_PER_START} evaluations were expected")
    rises = measure.crossings(waves.time, waves["ctl_cell_rst"], half, rising=True)
    ends = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size == 0:
            raise MeasureError(f"the cell reset never rose again after the release at {fall:.4g} s")
        ends.append(later[0])
    return ends


def latch_states(waves, half):
    states = np.zeros((EVALUATIONS_PER_START, ROWS, COLUMNS), dtype=bool)
    for k, end in enumerate(evaluation_ends(waves, half)):
        when = end - SETTLED_S
        for row in range(ROWS):
            for column in range(COLUMNS):
                cell = f"xip.xarray.xr{row}c{column}"
                q = measure.value_at(waves.time, waves[f"{cell}_q"], when)
                qb = measure.value_at(waves.time, waves[f"{cell}_qb"], when)
                states[k, row, column] = q > qb
    return states


def capture_margins(time, clock, columns, half):
    """Setup and hold of the falling-edge capture of col, in seconds.

    A column that changes in the first half of a cycle must settle before the falling edge that takes it
    (setup); one that changes in the second half must wait until after that edge (hold).
    """
    falls = measure.crossings(time, clock, half, rising=False)
    rises = measure.crossings(time, clock, half, rising=True)
    if falls.size == 0 or rises.size == 0:
        raise MeasureError("the controller clock has no edges in the capture table")
    setups, holds = [], []
    for column in columns:
        changes = np.concatenate([measure.crossings(time, column, half, rising=True),
                                  measure.crossings(time, column, half, rising=False)])
        for change in changes:
            last_fall = falls[falls <= change]
            last_rise = rises[rises <= change]
            if last_fall.size and (not last_rise.size or last_fall[-1] > last_rise[-1]):
                holds.append(change - last_fall[-1])
            else:
                next_fall = falls[falls > change]
                if next_fall.size:
                    setups.append(next_fall[0] - change)
    if not setups or not holds:
        raise MeasureError(f"col changed {len(setups)} times before and {len(holds)} times after a capture edge")
    return min(setups), min(holds)


def run_cost(log_text):
    """CPU minutes and time points of the transient, from ngspice's rusage lines in the log."""
    seconds = points = None
    for line in log_text.splitlines():
        name, _, value = line.partition("=")
        name = name.strip().lower()
        try:
            if name == "transient analysis time":
                seconds = float(value)
            elif name == "transient timepoints":
                points = int(value)
        except ValueError as error:
            raise MeasureError(f"unreadable rusage line: {line.strip()}") from error
    if seconds is None or points is None:
        raise MeasureError("the log has no transient analysis time or time point count from rusage")
    return seconds / 60, points


def start_ups(waves, half):
    """The run cut at each rising edge of enable after the first, one table a start-up."""
    rises = measure.crossings(waves.time, waves["enable"], half, rising=True)
    if rises.size == 0:
        raise MeasureError("enable never rose")
    cuts = [waves.time[0], *rises[1:], np.inf]
    parts = []
    for start, end in zip(cuts[:-1], cuts[1:]):
        keep = (waves.time >= start) & (waves.time < end)
        parts.append(Waveforms(waves.names, waves.data[keep]))
    return parts


def read_start_up(waves, half):
    words, masks = streamed(waves, half)
    errors = measure.read_errors(latch_states(waves, half), words, masks)
    return words, masks, errors


def same_id(first, second):
    """Bits that differ between two start-ups, and whether any of them is unmasked in both."""
    (words_a, masks_a), (words_b, masks_b) = first, second
    differ = words_a != words_b
    return int(np.sum(differ)), not np.any(differ & masks_a & masks_b)


def supply_half(waves):
    vdd = os.environ.get("SIGNOFF_VDD")
    return float(vdd) / 2 if vdd else float(np.max(waves["clk"])) / 2


def as_hex(bits):
    return f"{int(sum(int(bit) << i for i, bit in enumerate(bits))):04x}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read(os.path.join(folder, "startup.txt"))
        half = supply_half(waves)
        runs = [read_start_up(part, half) for part in start_ups(waves, half)]
        words, masks, errors = runs[0]
        capture = read(os.path.join(folder, "capture.txt"))
        columns = [capture[f"ctl_col{i}"] for i in range(COLUMNS)]
        setup, hold = capture_margins(capture.time, capture["ctl_clk"], columns, half)
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            cpu_minutes, points = run_cost(handle.read())
    except OSError as error:
        print(f"startup read check failed: {error}", file=sys.stderr)
        return 1
    except (WaveformError, MeasureError) as error:
        print(f"startup read check failed: {error}", file=sys.stderr)
        return 1

    for row in range(ROWS):
        print(f"row {row}  word {as_hex(words[row])}  mask {as_hex(masks[row])}")
    print(f"masked_bits = {int(np.sum(~masks))}")
    print(f"ones_streamed = {int(np.sum(words))}")
    print(f"read_errors = {errors}")
    print(f"setup_margin_ns = {setup * 1e9:.3f}")
    print(f"hold_margin_ns = {hold * 1e9:.3f}")
    if len(runs) > 1:
        for number, (words_again, masks_again, errors_again) in enumerate(runs[1:], start=2):
            for row in range(ROWS):
                print(f"start-up {number} row {row}  word {as_hex(words_again[row])}  mask {as_hex(masks_again[row])}")
            differ, same = same_id((words, masks), (words_again, masks_again))
            print(f"restart_read_errors = {errors_again}")
            print(f"restart_bits_differ = {differ}")
            print(f"restart_same_id = {int(same)}")
    print(f"transient_cpu_min = {cpu_minutes:.2f}")
    print(f"time_points = {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
