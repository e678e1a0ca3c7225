"""Corner flips of a drawn array: its release deck at the corner and again at typical, with the same seed.

Run by signoff as a command bench, like corner_flips, whose typical header copy draws the same die.
Both runs are read through the array's ports by array_release's own measurement, each at its own
supply, because signoff's SIGNOFF_VDD is the corner's.
"""

import argparse
import os
import sys

from . import array_offset, array_release, bench_copy, measure, ngspice_session
from .cell_offset import cpu_seconds
from .corner_flips import LIMITS, FlipError, typical_corner, typical_header
from .measure import MeasureError
from .netlist import OffsetError
from .waveforms import WaveformError

ROOT = bench_copy.ROOT
DECK = os.path.join(ROOT, "bench", "array_release.sp")


def write_deck(folder, header, netlist, deck=DECK):
    """The release deck on the given header and netlist, its shared body inlined with $ROOT resolved."""
    os.makedirs(folder, exist_ok=True)
    try:
        top, body = array_offset.release_deck(deck)
    except OffsetError as error:
        raise FlipError(str(error)) from error
    includes = [header, netlist, os.path.expandvars(bench_copy.STANDARD_CELLS)]
    text = "* etaprint array flips, one release\n"
    text += "".join(f".include {path}\n" for path in includes)
    return text + top + body + ".end\n"


def simulate(folder, deck_text, vdd):
    """One release; its bits and read times, or an error for a failed run."""
    try:
        ngspice_session.run_ngspice(folder, "run", deck_text)
    except OffsetError as error:
        raise FlipError(str(error)) from error
    measure.check_operating_point(os.path.join(folder, "run.log"))
    return array_release.evaluate(os.path.join(folder, "array.txt"), vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bits of a drawn array that differ between a corner and typical")
    parser.add_argument("deck", nargs="?", default=DECK, help="the array's release deck")
    parser.add_argument("--limits", default=LIMITS, help="limits file that holds the typical corner")
    args = parser.parse_args(argv)
    try:
        folder, header_path, netlist = measure.signoff_paths("array flips")
        with open(header_path) as handle:
            header = handle.read()
        vdd, temp = typical_corner(args.limits)
        typical_path = os.path.join(folder, "typical_header.spice")
        with open(typical_path, "w") as handle:
            handle.write(typical_header(header, vdd, temp))

        corner_folder, typical_folder = os.path.join(folder, "corner"), os.path.join(folder, "typical")
        corner_bits, corner_times = simulate(corner_folder, write_deck(corner_folder, header_path, netlist, args.deck),
                                             bench_copy.header_supply(header))
        typical_bits, _ = simulate(typical_folder, write_deck(typical_folder, typical_path, netlist, args.deck), vdd)
        flips = measure.flip_fraction(corner_bits, typical_bits)
    except (OSError, FlipError, OffsetError, WaveformError, MeasureError) as error:
        print(f"array flips failed: {error}", file=sys.stderr)
        return 1

    print(f"flip_fraction = {flips:.6f}")
    print(f"ones_fraction_corner = {measure.ones_fraction(corner_bits):.6f}")
    print(f"ones_fraction_typical = {measure.ones_fraction(typical_bits):.6f}")
    print(f"read_ps = {corner_times.max() * 1e12:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
