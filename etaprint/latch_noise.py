"""Latch noise of the ID cell, estimated from .noise on one NOR gate with its loop opened."""

import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from . import cell_offset, offset_finder
from .measure import MeasureError, signoff_texts
from .offset_finder import RELEASE, OffsetError

GATE_INPUT = "qb_in"
GATE_CELL = "gate_cell"

# Noise slower than the seven evaluations of one start-up (7 x 500 ns) moves all seven reads together,
# so it cannot clear a mask bit and stays out of the band.
LOWER_HZ = 1 / 3.5e-6

# Bisection of the cell's offset, which only places the two release traces that give tau. An offset
# error of up to 5 uV moves tau by 2% at most, and the noise by about as much because most of it lies
# near the top of the band. That costs one run less than cell_offset's resolution of 5 uV.
SPAN = 0.2
RESOLUTION = 1e-5

# Trip point from a coarse sweep over the supply, then a fine one over two coarse steps either side. At
# slow_cold the gate's gain changes by a fifth within 1 mV of the trip point, so the coarse sweep alone
# misplaces the slope that the .noise gain is checked against.
COARSE_STEP = 1e-3
FINE_STEP = 1e-5
FINE_STEPS = 2
POINTS_PER_DECADE = 50
GATE_RUNS = 3

# Step sensitivity of the decision. A step of SENSE_STEP at the gate input goes in at each of KERNEL_POINTS
# times from 1 ns before the controller's reset edge, and its share of the split that a steady step of
# the same size gives is read where that split reaches SENSE_SPLIT, still small enough to be linear.
# These releases run with a 20 ps step limit: with the usual 0.2 ns a lone step before the edge counted
# anywhere from 1.00 to 1.44 times a steady one at tt, from the solver alone.
SENSE_STEP = 2e-4
SENSE_SPLIT = 0.06
KERNEL_POINTS = 40
KERNEL_LEAD = 1e-9
KERNEL_MAX_STEP = 2e-11
STEADY_TOLERANCE = 0.02

# agreement of our own integral with ngspice's total, and of the AC gain with the DC slope
TOTAL_TOLERANCE = 1e-3
GAIN_TOLERANCE = 0.01
TRIP_TOLERANCE = 1e-5

ESTIMATE_NOTE = ("* the noise figures are estimates from .noise at the gate's trip point, "
                 "since ngspice has no periodic noise analysis")


class NoiseError(Exception):
    pass


@dataclass
class LatchNoise:
    noise_v: float
    gate_noise_v: float
    tau_s: float
    trip_v: float
    lower_hz: float
    upper_hz: float
    gain: float
    runs: int
    offset_v: float
    resolve_s: float = math.nan
    rst_fall_s: float = math.nan
    gate: "GateSpectrum" = None


@dataclass
class GateSpectrum:
    trip_v: float
    slope: float
    frequency: np.ndarray
    density: np.ndarray
    output_density: np.ndarray
    output_total_v: float

    @property
    def gain(self):
        return self.output_density / self.density


# Integration

def band_rms(frequency, density, lower, upper):
    """rms volts of a density in V/sqrt(Hz) between lower and upper, taken as a power law between samples.

    A flat density and a 1/f density in V^2/Hz come out exact.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError(f"a spectrum needs two or more frequencies with a density each, got "
                         f"{frequency.size} and {density.size}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise NoiseError("the spectrum holds a frequency or a density that is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("the spectrum's frequencies do not increase")
    if not (math.isfinite(lower) and math.isfinite(upper)) or not 0 < lower < upper:
        raise NoiseError(f"the band from {lower:.6g} to {upper:.6g} Hz is empty or reversed")
    if lower < frequency[0] or upper > frequency[-1]:
        raise NoiseError(f"the band from {lower:.6g} to {upper:.6g} Hz reaches outside the spectrum, "
                         f"which spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")

    power = density ** 2
    log_f, log_p = np.log(frequency), np.log(power)
    inside = (frequency > lower) & (frequency < upper)
    points = np.concatenate([[lower], frequency[inside], [upper]])
    values = np.exp(np.interp(np.log(points), log_f, log_p))

    total = 0.0
    for f1, f2, p1, p2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        ratio = f2 / f1
        exponent = math.log(p2 / p1) / math.log(ratio) + 1
        if abs(exponent) < 1e-9:
            total += p1 * f1 * math.log(ratio)
        else:
            total += p1 * f1 * (ratio ** exponent - 1) / exponent
    return math.sqrt(total)


def noise_bandwidth(tau):
    """Top of the sweep: 1/(4 tau) lies above the gate's unity-gain frequency."""
    if not (math.isfinite(tau) and tau > 0):
        raise NoiseError(f"a regeneration time constant of {tau!r} s gives no noise bandwidth")
    return 1 / (4 * tau)


def unity_gain(frequency, gain):
    """Frequency at which the open gate's gain first falls through 1, interpolated on log scales.

    The latch amplifies its input noise only while the gate has gain, so the band ends here.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or frequency.size < 2 or not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise NoiseError("the gate's gain is not a positive value at every frequency")
    if gain[0] <= 1:
        raise NoiseError(f"the gate's gain is {gain[0]:.4g} at {frequency[0]:g} Hz, below 1 from the start")
    below = np.nonzero(gain <= 1)[0]
    if below.size == 0:
        raise NoiseError(f"the gate's gain stays above 1 up to {frequency[-1]:g} Hz")
    i = below[0]
    share = math.log(gain[i - 1]) / (math.log(gain[i - 1]) - math.log(gain[i]))
    return float(math.exp(math.log(frequency[i - 1]) + share * math.log(frequency[i] / frequency[i - 1])))


def both_gates(gate_rms):
    """Each decision sees the noise of both NOR gates, which are alike and uncorrelated."""
    return math.sqrt(2) * gate_rms


def integrated_noise(frequency, density, upper, lower=LOWER_HZ):
    """One gate's rms noise over the latch's band, the latch's own, and the top of the band."""
    gate_rms = band_rms(frequency, density, lower, upper)
    return gate_rms, both_gates(gate_rms), upper


@dataclass
class Kernel:
    """Share of a steady input step that a step starting at each time still gives the decision."""
    times: np.ndarray
    shares: np.ndarray


def decision_weight(frequency, kernel):
    """|W(f)|, the decision's response to an input at each frequency against its response at DC.

    The share falls from 1 before the release to 0 at the time of the read, and its slope is the
    decision's impulse response, taken as constant between the times of the kernel.
    """
    times = np.asarray(kernel.times, dtype=float)
    shares = np.asarray(kernel.shares, dtype=float)
    if times.ndim != 1 or times.size < 3 or shares.shape != times.shape:
        raise NoiseError("a decision kernel needs three or more times with a share each")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(shares))) or np.any(np.diff(times) <= 0):
        raise NoiseError("the decision kernel's times do not increase or hold a value that is not finite")
    if abs(shares[0] - 1) > STEADY_TOLERANCE or shares[-1] != 0:
        raise NoiseError(f"the decision kernel runs from {shares[0]:.4g} to {shares[-1]:.4g}, not from 1 to 0")
    frequency = np.asarray(frequency, dtype=float)[:, np.newaxis]
    drops = (shares[:-1] - shares[1:]) / shares[0]
    middles = (times[:-1] + times[1:]) / 2
    response = np.sum(drops * np.exp(-2j * np.pi * frequency * middles) * np.sinc(frequency * np.diff(times)), axis=1)
    return np.abs(response)


def kernel_rms(frequency, density, kernel, lower=LOWER_HZ):
    """Both gates' noise through the decision kernel, and the kernel's noise bandwidth for a white input."""
    frequency = np.asarray(frequency, dtype=float)
    weight = np.maximum(decision_weight(frequency, kernel), 1e-9)
    gate_rms = band_rms(frequency, np.asarray(density, dtype=float) * weight, lower, frequency[-1])
    return both_gates(gate_rms), band_rms(frequency, weight, lower, frequency[-1]) ** 2


def split_at(waves, cell, when):
    return float(np.interp(when, waves.time, waves[cell.probe("q")] - waves[cell.probe("qb")]))


def step_source(at, size):
    """A test source that steps by size at a time, on top of its own parameter."""
    return lambda parameter: (f"pwl(0 {{{parameter}}} {at:.6g} {{{parameter}}} {at + 1e-12:.6g} "
                              f"{{{parameter}+{size:.6g}}})")


def decision_kernel(folder, header_text, cells_text, offset):
    """The decision's step sensitivity at a cell's balance, from single releases of it, and the runs taken."""
    values = {"xr0c0": offset}
    start = RELEASE - KERNEL_LEAD
    balanced = offset_finder.Bench(os.path.join(folder, "balanced"), header_text, cells_text, single=True,
                                   max_step=KERNEL_MAX_STEP)
    steady = offset_finder.Bench(os.path.join(folder, "steady"), header_text, cells_text, single=True,
                                 source=lambda parameter: f"dc {{{parameter}+{SENSE_STEP:g}}}",
                                 max_step=KERNEL_MAX_STEP)
    reference, full = (bench.table(values, start)[0] for bench in (balanced, steady))
    cell = balanced.cells[0]
    grown = np.abs(full[cell.probe("q")] - full[cell.probe("qb")]) >= SENSE_SPLIT
    if not grown.any():
        raise NoiseError(f"a steady step of {SENSE_STEP * 1e3:g} mV never splits Q and QB by {SENSE_SPLIT} V")
    read_at = float(full.time[np.argmax(grown)])
    whole = split_at(full, cell, read_at) - split_at(reference, cell, read_at)

    times = np.linspace(start, read_at, KERNEL_POINTS + 1)[:-1]
    shares = []
    for number, at in enumerate(times):
        bench = offset_finder.Bench(os.path.join(folder, f"step{number}"), header_text, cells_text, single=True,
                                    source=step_source(at, SENSE_STEP), end=read_at + 0.05e-9,
                                    max_step=KERNEL_MAX_STEP)
        waves, _ = bench.table(values, read_at - 0.05e-9)
        shares.append((split_at(waves, cell, read_at) - split_at(reference, cell, read_at)) / whole)
    return Kernel(np.append(times, read_at), np.append(shares, 0.0)), KERNEL_POINTS + 2


def latch_rms(frequency, density, gain, lower=LOWER_HZ):
    """What the latch makes of one gate's input density: the model's band and path in one place.

    The noise check sends its own source through here, so an error in the band or the path reaches its
    prediction as it reaches the model.
    """
    return integrated_noise(frequency, density, unity_gain(frequency, gain), lower)


# Netlists

def unit_cell(netlist_text):
    """Name of the one unit cell that a netlist defines (id_cell or id_cell_cc)."""
    try:
        return offset_finder.defined(offset_finder.Netlist(netlist_text), offset_finder.CELL_PORTS, "the unit cell")
    except OffsetError as error:
        raise NoiseError(str(error)) from error


def subcircuits_below(netlist, roots):
    """Text of the subcircuits of a netlist that roots name, and of those they instantiate."""
    needed, pending = [], list(roots)
    while pending:
        name = pending.pop()
        if name in needed or name not in netlist.subcircuits:
            continue
        needed.append(name)
        pending += [item.subcircuit for item in netlist.subcircuits[name].instances]
    text = []
    for name in reversed(needed):
        subcircuit = netlist.subcircuits[name]
        text += [subcircuit.header, *subcircuit.body, f".ends {name}"]
    return "\n".join(text) + "\n"


def release_cells(netlist_text):
    """The subcircuits that the single-cell release bench uses.

    A model netlist also holds the flat extracted array, which every release run would read again for
    nothing. Leaving it out takes a third off the CPU time, and the figures stay the same because unused
    subcircuits draw no mismatch.
    """
    cell = unit_cell(netlist_text)
    top = offset_finder.Netlist(offset_finder.single_top(cell=cell) + offset_finder.periphery(single=True))
    roots = [item.subcircuit for item in map(offset_finder.parse_element, top.items)
             if isinstance(item, offset_finder.Instance)]
    return subcircuits_below(offset_finder.Netlist(netlist_text), roots)


def open_gate(netlist_text):
    """The cell with the QB-gated devices of the gate that drives Q moved onto a port of their own.

    The subcircuits that the cell instantiates come along, and nothing else of the netlist.
    """
    netlist = offset_finder.Netlist(netlist_text)
    name = unit_cell(netlist_text)
    cell = netlist.subcircuits[name]
    if GATE_INPUT in cell.nets():
        raise NoiseError(f"{name} already has a net {GATE_INPUT}")
    devices = offset_finder.the_input_devices(cell, "q", "qb", name)
    offset_finder.rewire_gates(cell, devices, "qb", GATE_INPUT)

    words = cell.header.split()
    place = next((i for i, word in enumerate(words) if "=" in word or word.lower() == "params:"), len(words))
    cell.header = " ".join(words[:place] + [GATE_INPUT] + words[place:])
    cell.ports.append(GATE_INPUT)
    text = subcircuits_below(netlist, [name])
    text = re.sub(rf"(?im)^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{GATE_CELL}", text)
    text = re.sub(rf"(?im)^(\.ends\s+){re.escape(name)}\b", rf"\g<1>{GATE_CELL}", text)
    return text, cell.ports, [device.name for device in devices]


# Gate bench

def gate_deck(title, header_text, ports, trip, control, sparse=False):
    """The opened gate as after a release: RST and the row line low, bit lines precharged, domain lit."""
    nets = {"rst": "rst", "rwl": "rwl", "bl": "bl", "blb": "blb", "vddi": "vddi", "vss": "0", GATE_INPUT: GATE_INPUT}
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise NoiseError(f"the cell has ports {', '.join(unknown)} that the gate bench does not know")
    lines = [f"* {title}", header_text.rstrip(), ".include gate.spice"]
    if sparse:
        # KLU breaks .noise, so the noise deck goes back to the sparse solver
        lines.append(".options sparse")
    lines += [
        "VDDI vddi 0 {vdd}",
        "VRST rst 0 0",
        "VRWL rwl 0 0",
        "VBL bl 0 {vdd}",
        "VBLB blb 0 {vdd}",
        f"VIN {GATE_INPUT} 0 dc {trip:.9g} ac 1",
        "XGATE " + " ".join(nets[port] for port in ports) + f" {GATE_CELL}",
        ".control", *control, ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(path, names):
    """Columns of a wrdata table whose header names them, every value finite."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if [name.lower() for name in header[1:]] != list(names):
        raise NoiseError(f"{path} does not start with a header of a scale and {', '.join(names)}")
    if len(rows) < 2:
        raise NoiseError(f"{path} holds {len(rows)} rows, too few for a sweep")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise NoiseError(f"{path} line {number} has {len(row)} fields, the header {len(header)}: it is cut short")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise NoiseError(f"{path} holds a field that is not a number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path} has a scale that does not increase")
    return data


def read_spectrum(path):
    """Frequency, input-referred density and output density of a .noise run, in V/sqrt(Hz)."""
    data = read_table(path, ("inoise_spectrum", "onoise_spectrum"))
    if np.any(data <= 0):
        raise NoiseError(f"{path} holds a frequency or a density that is not positive")
    return data[:, 0], data[:, 1], data[:, 2]


def trip_point(sweep, output):
    """The input at which the gate's output equals it, and the slope there, from a DC sweep."""
    sweep, output = np.asarray(sweep, dtype=float), np.asarray(output, dtype=float)
    difference = output - sweep
    steps = np.nonzero(np.signbit(difference[:-1]) != np.signbit(difference[1:]))[0]
    if steps.size != 1:
        raise NoiseError(f"the gate's output crosses its input {steps.size} times over the sweep, once was expected")
    i = steps[0]
    share = difference[i] / (difference[i] - difference[i + 1])
    trip = sweep[i] + share * (sweep[i + 1] - sweep[i])
    slope = np.interp(trip, sweep, np.gradient(output, sweep))
    return float(trip), float(slope)


def sweep_limits(lower, upper):
    """Whole decades, each end at least a little beyond the band."""
    return 10.0 ** (math.ceil(math.log10(lower)) - 1), 10.0 ** (math.floor(math.log10(upper)) + 1)


def logged_value(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)", log)
    if len(found) != 1:
        raise NoiseError(f"the log prints {name} {len(found)} times, once was expected")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise NoiseError(f"the log prints {name} = {found[0]}, not a number")
    return value


def gate_sweep(folder, name, header_text, ports, start, stop, step):
    """Input and output of the opened gate over a DC sweep of its input."""
    table = os.path.join(folder, f"{name}.txt")
    if os.path.exists(table):
        os.remove(table)
    control = [f"dc vin {start:.9g} {stop:.9g} {step:g}", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt v(xgate.q)"]
    deck = gate_deck(f"opened gate, {name} DC sweep", header_text, ports, start, control)
    offset_finder.run_ngspice(folder, name, deck)
    data = read_table(table, ("v(xgate.q)",))
    return data[:, 0], data[:, 1]


def gate_spectrum(folder, header_text, gate_text, ports, lower, upper):
    """Trip point by two DC sweeps, then .noise of Q against the gate's input source there."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "gate.spice"), "w") as handle:
        handle.write(gate_text)
    vdd = offset_finder.header_supply(header_text)

    coarse = gate_sweep(folder, "coarse", header_text, ports, 0, vdd, COARSE_STEP)
    trip, _ = trip_point(*coarse)
    reach = FINE_STEPS * COARSE_STEP
    fine = gate_sweep(folder, "fine", header_text, ports, trip - reach, trip + reach, FINE_STEP)
    trip, slope = trip_point(*fine)

    spectrum = os.path.join(folder, "spectrum.txt")
    if os.path.exists(spectrum):
        os.remove(spectrum)
    start, stop = sweep_limits(lower, upper)
    control = [
        "op", "print v(xgate.q)",
        f"noise v(xgate.q) vin dec {POINTS_PER_DECADE} {start:g} {stop:g}",
        "setplot noise1", "set wr_singlescale", "set wr_vecnames",
        "wrdata spectrum.txt inoise_spectrum onoise_spectrum",
        "setplot noise2", "print onoise_total",
    ]
    deck = gate_deck("opened gate, noise at the trip point", header_text, ports, trip, control, sparse=True)
    log = offset_finder.run_ngspice(folder, "noise", deck)

    output = logged_value(log, "v(xgate.q)")
    if abs((output - trip) / (slope - 1)) > TRIP_TOLERANCE:
        raise NoiseError(f"at the trip point of {trip:.6f} V the gate's output sits at {output:.6f} V")
    frequency, density, output_density = read_spectrum(spectrum)
    total = logged_value(log, "onoise_total")
    return GateSpectrum(trip, slope, frequency, density, output_density, total)


def check_spectrum(gate):
    """Our integral over the sweep against ngspice's, and the gain at the lowest frequency against the DC slope.

    We compare the output totals. ngspice holds each step's gain over the whole step in its input-referred
    total, which then reads a few percent high where the gain falls.
    """
    ours = band_rms(gate.frequency, gate.output_density, gate.frequency[0], gate.frequency[-1])
    if not (math.isfinite(gate.output_total_v) and abs(ours / gate.output_total_v - 1) <= TOTAL_TOLERANCE):
        raise NoiseError(f"the output spectrum integrates to {ours:.6g} V over the sweep, "
                         f"ngspice's total is {gate.output_total_v:.6g} V")
    if abs(gate.gain[0] / abs(gate.slope) - 1) > GAIN_TOLERANCE:
        raise NoiseError(f"the gain at {gate.frequency[0]:g} Hz is {gate.gain[0]:.4g}, "
                         f"the DC sweep's slope at the trip point {gate.slope:.4g}")


# Measurement

def measure(folder, header_text, netlist_text, lower=LOWER_HZ):
    """Latch noise of the cell in netlist_text at the corner of header_text."""
    gate_text, ports, _ = open_gate(netlist_text)

    bench = offset_finder.Bench(os.path.join(folder, "release"), header_text, release_cells(netlist_text), single=True)
    with offset_finder.Session(bench) as session:
        offset = offset_finder.bisect(session.decide, ["xr0c0"], span=SPAN, resolution=RESOLUTION)["xr0c0"]
    resolve, tau, fall = cell_offset.release_figures(bench, offset.value, offset_finder.header_supply(header_text))

    gate = gate_spectrum(os.path.join(folder, "gate"), header_text, gate_text, ports, lower, noise_bandwidth(tau))
    check_spectrum(gate)
    gate_rms, noise, upper = latch_rms(gate.frequency, gate.density, gate.gain, lower)
    return LatchNoise(noise_v=noise, gate_noise_v=gate_rms, tau_s=tau, trip_v=gate.trip_v, lower_hz=lower,
                      upper_hz=upper, gain=float(gate.gain[0]), runs=bench.runs + bench.retries + GATE_RUNS,
                      offset_v=offset.value, resolve_s=resolve, rst_fall_s=fall, gate=gate)


def main():
    try:
        folder, header_text, netlist_text = signoff_texts("latch noise")
        result = measure(folder, header_text, netlist_text)
    except (OSError, OffsetError, MeasureError, NoiseError) as error:
        print(f"latch noise failed: {error}", file=sys.stderr)
        return 1

    print(ESTIMATE_NOTE)
    print(f"noise_mv = {result.noise_v * 1e3:.4f}")
    print(f"gate_noise_uv = {result.gate_noise_v * 1e6:.2f}")
    print(f"tau_ps = {result.tau_s * 1e12:.2f}")
    print(f"trip_v = {result.trip_v:.5f}")
    print(f"gain = {result.gain:.3f}")
    print(f"lower_hz = {result.lower_hz:.6g}")
    print(f"unity_gain_hz = {result.upper_hz:.6g}")
    print(f"runs = {result.runs}")
    print(f"cpu_s = {cell_offset.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
