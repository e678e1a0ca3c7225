"""Seven reads of one cell with seeded wide-band noise, against the model's read error and mask."""

import argparse
import math
import os
import sys

from scipy import stats

from . import latch_noise, model, noise_check, offset_finder
from .latch_noise import NoiseError
from .noise_check import CheckError
from .measure import MeasureError
from .offset_finder import CYCLE, OffsetError

READS = model.READS
EVALUATION = 2 * CYCLE
SEEDS = range(1, 41)
STEP_TAUS = noise_check.STEP_TAUS


def waves(reads=READS):
    """cell_rst, pre_n and the row selects of back-to-back reset and resolve cycles."""
    high, half = "{vdd}", CYCLE / 2
    cell_rst, pre_n = [], []
    rows = [[] for _ in range(offset_finder.ROWS)]
    for read in range(reads):
        start = read * EVALUATION
        if read:
            cell_rst.append((start, high))
            pre_n.append((start, high))
            for row in rows:
                row.append((start, high))
        for row in rows:
            row.append((start + half, 0))
        cell_rst.append((start + CYCLE, 0))
        pre_n.append((start + CYCLE + half, 0))
    return {"cell_rst": cell_rst, "pre_n": pre_n, "rows": rows}


def sample_times(reads=READS):
    """The end of each resolve cycle, where the latch has long decided."""
    return [read * EVALUATION + 2 * CYCLE - 2e-9 for read in range(reads)]


def seeded(header_text, seed):
    lines = header_text.splitlines()
    found = [i for i, line in enumerate(lines) if line.lower().startswith(".option seed=")]
    if len(found) != 1:
        raise OffsetError("the header sets no seed")
    words = lines[found[0]].split()
    words[1] = f"seed={seed}"
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def reads_of(folder, header_text, netlist_text, offset, noise, step):
    source = lambda parameter: f"trrandom(2 {step:.6g} 0 {noise:.6g} {{{parameter}}})"
    bench = offset_finder.Bench(folder, header_text, netlist_text, single=True,
                                stimulus=offset_finder.periphery(True, waves()), end=READS * EVALUATION,
                                source=source)
    table, _ = bench.table({"xr0c0": offset}, 0.0)
    bits = []
    for time in sample_times():
        index = int((table.time < time).sum())
        bits.append(bench.bits(table, index)["xr0c0"])
    return bits


def main(argv=None):
    parser = argparse.ArgumentParser(description="reads of one cell with trrandom noise against the model")
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, nargs="*", default=list(SEEDS))
    parser.add_argument("--step-taus", type=float, default=STEP_TAUS,
                        help="time between noise values, in regeneration time constants, a quarter or less")
    args = parser.parse_args(argv)
    os.makedirs(args.folder, exist_ok=True)

    try:
        header_text = offset_finder.header(args.corner)
        netlist = offset_finder.schematic()
        noise = latch_noise.measure(os.path.join(args.folder, "noise"), header_text, netlist)
        floor = noise_check.density_floor(noise.gate.density)
        step = args.step_taus * noise.tau_s
        sigma = noise_check.source_sigma(math.sqrt(2) * floor, step)
        expected, model_noise, _ = noise_check.predicted(noise.gate.frequency, noise.gate.gain, floor, step)
        offset = noise.offset_v - noise_check.OFFSET_V
        groups = []
        for seed in args.seeds:
            groups.append(reads_of(os.path.join(args.folder, f"seed{seed}"), seeded(header_text, seed), netlist,
                                   offset, sigma, step))
    except (OSError, OffsetError, NoiseError, MeasureError, CheckError) as error:
        print(f"noisy reads failed: {error}", file=sys.stderr)
        return 1

    reads = sum(len(group) for group in groups)
    wrong = sum(1 for group in groups for bit in group if not bit)
    masked = sum(1 for group in groups if len(set(group)) > 1)
    interval = stats.binomtest(wrong, reads).proportion_ci(0.95)
    inside = interval.low <= expected <= interval.high
    lines = [
        f"corner = {args.corner}",
        f"noise_mv = {noise.noise_v * 1e3:.4f}",
        f"offset_mv = {noise_check.OFFSET_V * 1e3:.4f}",
        f"floor_nv = {floor * 1e9:.3f}",
        f"source_sigma_mv = {sigma * 1e3:.4f}",
        f"model_noise_mv = {model_noise * 1e3:.4f}",
        f"tau_ps = {noise.tau_s * 1e12:.2f}",
        f"noise_step_ps = {args.step_taus * noise.tau_s * 1e12:.2f}",
        f"systematic_mv = {noise.offset_v * 1e3:.4f}",
        f"seeds = {len(groups)}",
        f"reads = {reads}",
        f"wrong_reads = {wrong}",
        f"wrong_fraction = {wrong / reads:.4f}",
        f"wrong_interval_low = {interval.low:.4f}",
        f"wrong_interval_high = {interval.high:.4f}",
        f"model_read_error = {expected:.4f}",
        f"masked_groups = {masked}",
        f"masked_fraction = {masked / len(groups):.4f}",
        f"model_masked = {model.masked(expected):.4f}",
        f"model_inside_interval = {int(inside)}",
    ]
    with open(os.path.join(args.folder, "result.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
