"""Systematic offset of one ID cell without mismatch, and the offset finder's error on known offsets."""

import math
import os
import sys

from . import bench_copy, bisection, measure, netlist, ngspice_session
from .measure import MeasureError
from .netlist import OffsetError

SPAN = 0.2
RESOLUTION = 5e-6

# distances from balance at which the regeneration time constant is taken
DRIVES = (1e-3, 1e-4)

# Known series offsets on the gates of the NOR gate that drives QB. The span around the systematic
# offset holds three times the largest, so a returned offset of twice the size or of the wrong sign
# still gives a figure.
INSERTED = (0.005, -0.005, 0.020, -0.020)
INSERT_SPAN = 0.064
INSERT_RESOLUTION = 5e-5


def release_figures(bench, offset, vdd):
    """Resolution time at each drive toward 1, the time constant between them, and the RST fall time."""
    times = []
    for drive in DRIVES:
        waves = bench.trace({"xr0c0": offset - drive})
        falls = measure.crossings(waves.time, waves["rst"], vdd / 2, rising=False)
        if falls.size != 1:
            raise OffsetError(f"RST fell {falls.size} times in the trace, once was expected")
        times.append(measure.resolve_time(waves.time, waves["xr0c0.q"], waves["xr0c0.qb"], falls[0], vdd / 2))
        if waves["xr0c0.q"][-1] < waves["xr0c0.qb"][-1]:
            raise OffsetError(f"the cell read 0 {drive * 1e3:g} mV below its offset")
    upper = measure.crossings(waves.time, waves["rst"], 0.9 * vdd, rising=False)
    lower = measure.crossings(waves.time, waves["rst"], 0.1 * vdd, rising=False)
    if upper.size != 1 or lower.size != 1:
        raise OffsetError("RST did not fall once through 90% and 10% of the supply")
    tau = (times[1] - times[0]) / math.log(DRIVES[0] / DRIVES[1])
    return times[0], tau, lower[0] - upper[0]


def run(folder, header_text, netlist_text):
    bench = ngspice_session.Bench(folder, header_text, netlist_text, single=True)
    offset = bisection.find(bench, span=SPAN, resolution=RESOLUTION)["xr0c0"]
    resolve, tau, fall = release_figures(bench, offset.value, bench_copy.header_supply(header_text))
    return offset, resolve, tau, fall, bench


def insert_name(volts):
    return f"{'plus' if volts > 0 else 'minus'}{abs(volts) * 1e3:g}"


def returned_offsets(folder, header_text, netlist_text, systematic):
    """The offset that the finder returns for each inserted one, less the systematic offset, and the benches used."""
    returned, benches = {}, []
    cell = netlist.defined(netlist.Netlist(netlist_text), netlist.CELL_PORTS, "the unit cell")
    for volts in INSERTED:
        text = netlist.with_series_source(netlist_text, cell, "qb", "q", volts)
        bench = ngspice_session.Bench(os.path.join(folder, insert_name(volts)), header_text, text, single=True)
        found = bisection.find(bench, centre={"xr0c0": systematic}, span=INSERT_SPAN, resolution=INSERT_RESOLUTION)
        returned[volts] = found["xr0c0"].value - systematic
        benches.append(bench)
    return returned, benches


def insert_error(returned):
    """The largest error among the returned offsets, as a fraction of the offset inserted."""
    if not returned:
        raise OffsetError("no inserted offset came back from the finder")
    errors = []
    for inserted, found in returned.items():
        try:
            inserted, found = float(inserted), float(found)
        except (TypeError, ValueError) as error:
            raise OffsetError(f"inserted {inserted!r} and returned {found!r} are not both voltages") from error
        if inserted == 0 or not math.isfinite(inserted) or not math.isfinite(found):
            raise OffsetError(f"inserted {inserted!r} V and returned {found!r} V give no relative error")
        errors.append(abs(found - inserted) / abs(inserted))
    return max(errors)


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    try:
        folder, header_text, netlist_text = measure.signoff_texts("cell offset")
        if "_mismatch" in header_text:
            raise OffsetError("the header loads mismatch models; this bench measures a cell without mismatch")
        offset, resolve, tau, fall, bench = run(os.path.join(folder, "finder"), header_text, netlist_text)
        returned, inserts = returned_offsets(folder, header_text, netlist_text, offset.value)
        error = insert_error(returned)
    except (OSError, OffsetError, MeasureError) as error:
        print(f"cell offset failed: {error}", file=sys.stderr)
        return 1

    print(f"systematic_mv = {offset.value * 1e3:.5f}")
    print(f"bracket_mv = {(offset.high - offset.low) * 1e3:.5f}")
    print(f"resolve_ps = {resolve * 1e12:.2f}")
    print(f"tau_ps = {tau * 1e12:.2f}")
    print(f"rst_fall_ps = {fall * 1e12:.2f}")
    print(f"runs = {bench.runs}")
    for volts, found in returned.items():
        print(f"returned_{insert_name(volts)}_mv = {found * 1e3:.4f}")
    print(f"insert_error_pct = {error * 100:.3f}")
    print(f"insert_runs = {sum(each.runs for each in inserts)}")
    print(f"retries = {bench.retries + sum(each.retries for each in inserts)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
