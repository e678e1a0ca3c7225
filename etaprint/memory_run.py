"""Memory of the last evaluation: a cell's offset after its previous result was forced each way."""

import argparse
import os
import sys

from . import offset_finder
from .offset_finder import CYCLE, EDGE, ROWS, OffsetError

FORCE = 0.1
BUDGET = 1e-4
CORNERS = ("tt", "slow_cold", "fast_hot")

# second evaluation, whose release is bisected
RESET = 10 * CYCLE
RELEASE = 11 * CYCLE
SWITCH = RESET + 5e-9

SPAN = 0.016
RESOLUTION = 2e-6


def controller_waves():
    """Two evaluations from the reset state, as the controller drives cell_rst, pre_n and the row selects.

    Each evaluation is reset and preset (every row high for the first half), resolve with the precharge on
    for its second half, then one read a row: the row high and the precharge off for the first half.
    """
    high, half = "{vdd}", CYCLE / 2
    cell_rst = [(CYCLE, 0), (RESET, high), (RELEASE, 0)]
    pre_n = [(CYCLE + half, 0)]
    rows = []
    for row in range(ROWS):
        read = (2 + row) * CYCLE
        pre_n += [(read, high), (read + half, 0)]
        rows.append([(half, 0), (read, high), (read + half, 0), (RESET, high), (RESET + half, 0)])
    pre_n += [(RESET, high), (RELEASE + half, 0)]
    return {"cell_rst": cell_rst, "pre_n": pre_n, "rows": rows}


def forced_source(parameter):
    """The test source holds the forcing value through the first evaluation and the bisected one after."""
    return f"pwl(0 {{force}} {SWITCH:g} {{force}} {SWITCH + EDGE:g} {{{parameter}}})"


class ForcedBench(offset_finder.Bench):
    """The cell released twice, the first time forced by the test source to a known result."""

    def __init__(self, folder, header_text, netlist_text, force):
        stimulus = f".param force={force:g}\n" + offset_finder.periphery(True, controller_waves())
        super().__init__(folder, header_text, netlist_text, single=True, stimulus=stimulus,
                         end=RELEASE + offset_finder.SETTLE, source=forced_source)
        self.forced = force < 0

    def decide(self, values, draws=False):
        waves, _ = self.table(values, RESET - 5e-9)
        first = self.bits(waves, index=0)
        wrong = [key for key, bit in first.items() if bit != self.forced]
        if wrong:
            raise OffsetError(f"the first evaluation of {', '.join(wrong)} was not forced to {int(self.forced)}")
        return self.bits(waves)


def shifts(folder, corner):
    """Offsets of one cell without mismatch: after a plain release, and after a forced 1 and a forced 0."""
    header_text = offset_finder.header(corner)
    netlist = offset_finder.schematic()
    plain = offset_finder.Bench(os.path.join(folder, "release"), header_text, netlist, single=True)
    baseline = offset_finder.find(plain, span=SPAN, resolution=RESOLUTION)["xr0c0"].value
    found = {}
    for name, force in (("after_one", -FORCE), ("after_zero", FORCE)):
        bench = ForcedBench(os.path.join(folder, name), header_text, netlist, force)
        found[name] = offset_finder.find(bench, centre={"xr0c0": baseline}, span=SPAN,
                                         resolution=RESOLUTION)["xr0c0"].value
    return baseline, found["after_one"], found["after_zero"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset shift of one cell after its last result was forced")
    parser.add_argument("folder")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args(argv)
    os.makedirs(args.folder, exist_ok=True)

    failed = False
    rows = []
    for corner in args.corners:
        try:
            baseline, one, zero = shifts(os.path.join(args.folder, corner), corner)
        except (OSError, OffsetError) as error:
            print(f"{corner}: memory run failed: {error}", file=sys.stderr)
            failed = True
            continue
        shift = one - zero
        met = abs(shift) <= BUDGET
        failed |= not met
        rows.append(f"| {corner} | {baseline * 1e3:.4f} | {one * 1e3:.4f} | {zero * 1e3:.4f} | "
                    f"{shift * 1e3:+.4f} | {'met' if met else 'missed'} |")
        print(f"{corner}_release_mv = {baseline * 1e3:.4f}")
        print(f"{corner}_after_one_mv = {one * 1e3:.4f}")
        print(f"{corner}_after_zero_mv = {zero * 1e3:.4f}")
        print(f"{corner}_shift_mv = {shift * 1e3:.4f}")

    with open(os.path.join(args.folder, "memory.md"), "w") as handle:
        handle.write("| corner | plain release, mV | after a 1, mV | after a 0, mV | shift, mV | 0.1 mV |\n")
        handle.write("|---|---|---|---|---|---|\n")
        handle.write("\n".join(rows) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
