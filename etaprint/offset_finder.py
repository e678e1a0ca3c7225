"""Offsets of the core cells of one die from the command line, and the names that other benches import.

Sign convention: the test source sits between QB and both gates of the NOR gate that drives Q, positive at
the gates. A cell's offset is the source voltage at which it balances. Below it the cell resolves to 1 (Q high),
above it to 0, so a cell with a positive offset reads 1 when no source is inserted.
"""

import argparse
import math
import os
import sys

from .bench_copy import (ARRAY_LEVEL, CELL_FILES, CONFIGURATION, CYCLE, EDGE, RELEASE, SETTLE, array_name, header,
                         header_supply, periphery, schematic, single_top)
from .bisection import bisect, find, read_offsets, share, sigma, write_offsets
from .netlist import (CELL_PORTS, GROUPS, ROWS, Instance, Netlist, OffsetError, defined, parse_element, rewire_gates,
                      the_input_devices)
from .ngspice_session import Bench, Session, release_bench, run_ngspice

# names that the noise, noise-check, memory and noisy-read benches import from here
__all__ = ["CELL_FILES", "CELL_PORTS", "CONFIGURATION", "CYCLE", "EDGE", "RELEASE", "ROWS", "SETTLE", "Bench",
           "Instance", "Netlist", "OffsetError", "Session", "bisect", "defined", "find", "header", "header_supply",
           "parse_element", "periphery", "rewire_gates", "run_ngspice", "schematic", "single_top",
           "the_input_devices"]


def die_bench(folder, args, header_text, netlist, plain=False):
    """The whole analog circuit of array_eval, or the array alone on an ideal supply where asked."""
    keep = args.keep.split(",")
    if args.ideal_supply:
        source = (lambda parameter: "dc 0") if plain else None
        return Bench(folder, header_text, netlist, single=False, keep=keep, source=source)
    name = array_name(args.array)
    if name != "id_array":
        raise OffsetError(f"the analog level places id_array, not {name}: bisect {args.array} with --ideal-supply")
    return release_bench(folder, header_text, netlist, plain=plain, keep=keep)


def run_die(args):
    netlist = schematic(args.cells or CELL_FILES) + schematic([args.array])
    header_text = header(args.corner, None if args.without_mismatch else args.seed)
    bench = die_bench(args.folder, args, header_text, netlist)
    offsets = find(bench, span=args.span_mv * 1e-3, resolution=args.resolution_mv * 1e-3)
    write_offsets(os.path.join(args.folder, "offsets.txt"), bench, offsets)
    if not args.without_mismatch:
        _, draws = bench.decide({key: 0.0 for key in offsets}, draws=True)
        with open(os.path.join(args.folder, "draws.txt"), "w") as handle:
            handle.writelines(f"{path} {value:.9e}\n" for path, value in sorted(draws.items()))
    values = [offset.value for offset in offsets.values()]
    print(f"cells = {len(values)}")
    print(f"offset_mean_mv = {sum(values) / len(values) * 1e3:.4f}")
    print(f"offset_sigma_mv = {sigma(values) * 1e3:.4f}")
    print(f"runs = {bench.runs}")
    print(f"retries = {bench.retries}")
    if args.check_plain:
        plain = die_bench(os.path.join(args.folder, "plain"), args, header_text, netlist, plain=True)
        bits = plain.decide({cell.key: 0.0 for cell in plain.cells})
        disagree = [key for key, offset in offsets.items() if bits[key] != (offset.value > 0)]
        print(f"sign_disagreements = {len(disagree)}")
        if disagree:
            print("disagreeing cells: " + " ".join(f"{key} ({offsets[key].value * 1e3:+.3f} mV)" for key in disagree))


def main(argv=None):
    parser = argparse.ArgumentParser(description="offsets of the core cells of one die, by bisection")
    commands = parser.add_subparsers(dest="command", required=True)
    die = commands.add_parser("find", help="bisect every core cell of one die")
    die.add_argument("folder")
    die.add_argument("--corner", default="tt")
    die.add_argument("--seed", type=int, default=1)
    die.add_argument("--keep", default=",".join(GROUPS), help="mismatch groups left on, comma separated")
    die.add_argument("--cells", nargs="*", default=None, help="cell netlists, the schematic by default")
    die.add_argument("--array", default=ARRAY_LEVEL, help="array level above the cells")
    die.add_argument("--span-mv", type=float, default=256.0)
    die.add_argument("--resolution-mv", type=float, default=0.1)
    die.add_argument("--check-plain", action="store_true", help="compare each sign with the plain array")
    die.add_argument("--ideal-supply", action="store_true",
                     help="the array alone on drivers and an ideal VDDI, which draws another die than array_eval")
    die.add_argument("--without-mismatch", action="store_true", help="typical models, for each cell's systematic offset")
    compare = commands.add_parser("share", help="variance share of the devices outside the pair")
    compare.add_argument("every", help="offsets.txt with mismatch on every device")
    compare.add_argument("pair", help="offsets.txt of the same die with mismatch on the pair alone")
    moved = commands.add_parser("change", help="change of each offset from typical to a corner")
    moved.add_argument("typical", help="offsets.txt of a die at tt")
    moved.add_argument("corner", help="offsets.txt of the same die at another corner")
    args = parser.parse_args(argv)

    try:
        if args.command == "find":
            run_die(args)
        elif args.command == "change":
            typical, other = read_offsets(args.typical), read_offsets(args.corner)
            steps = [other[key] - typical.get(key, math.nan) for key in other]
            print(f"mean_change_mv = {sum(steps) / len(steps) * 1e3:.4f}")
            print(f"change_sigma_ratio = {math.sqrt(share(typical, other)):.4f}")
        else:
            every, pair = read_offsets(args.every), read_offsets(args.pair)
            print(f"offset_sigma_mv = {sigma(list(every.values())) * 1e3:.4f}")
            print(f"pair_sigma_mv = {sigma(list(pair.values())) * 1e3:.4f}")
            print(f"other_share_pct = {share(every, pair) * 100:.3f}")
    except (OSError, OffsetError) as error:
        print(f"offset finder failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
