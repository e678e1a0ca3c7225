"""Figures of the ID array from sampled waveforms."""

import os

import numpy as np

ROWS = 8
COLUMNS = 16
EVALUATIONS_PER_START = 7


class MeasureError(Exception):
    pass


def signoff_paths(who):
    """The run folder, header and netlist that signoff gives a command bench."""
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"{who} needs {error.args[0]} from signoff") from error


def signoff_texts(who):
    """The run folder, and the texts of the header and the netlist, of a command bench."""
    folder, header_path, netlist_path = signoff_paths(who)
    with open(header_path) as handle:
        header_text = handle.read()
    with open(netlist_path) as handle:
        return folder, header_text, handle.read()


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in the given direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) > level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    result = []
    for i in steps:
        v0, v1 = signal[i], signal[i + 1]
        result.append(time[i] + (level - v0) * (time[i + 1] - time[i]) / (v1 - v0))
    return np.array(result)


def value_at(time, signal, when):
    time = np.asarray(time, dtype=float)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"no sample at {when:.4g} s, the table spans {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(when, time, signal))


def latch_bit(q, qb):
    """A latch reads 1 where Q is above QB."""
    return np.asarray(q) > np.asarray(qb)


def ones_fraction(bits):
    bits = np.asarray(bits, dtype=bool)
    if bits.size == 0:
        raise MeasureError("no bits to count")
    return float(bits.mean())


def bits_as_text(bits):
    return "".join("1" if bit else "0" for bit in np.asarray(bits).ravel())


def flip_fraction(bits, reference):
    bits = np.asarray(bits, dtype=bool)
    reference = np.asarray(reference, dtype=bool)
    if bits.shape != reference.shape or bits.size == 0:
        raise MeasureError(f"cannot compare {bits.shape} bits with {reference.shape}")
    return float(np.mean(bits != reference))


def resolve_time(time, q, qb, release, swing):
    """Time from release until Q and QB stand more than swing apart."""
    time = np.asarray(time, dtype=float)
    split = np.abs(np.asarray(q) - np.asarray(qb))
    after = time >= release
    times = crossings(time[after], split[after], swing, rising=True)
    if times.size == 0:
        raise MeasureError(f"the latch did not resolve to {swing} V after {release:.4g} s")
    return float(times[0] - release)


def read_errors(latch_states, words, masks):
    """Streamed bits that differ from a latch state at the end of an evaluation, plus cleared mask bits.

    latch_states is evaluations x rows x columns of booleans; words and masks are rows x columns.
    """
    latch_states = np.asarray(latch_states, dtype=bool)
    words = np.asarray(words, dtype=bool)
    masks = np.asarray(masks, dtype=bool)
    if latch_states.ndim != 3 or latch_states.shape[1:] != words.shape or words.shape != masks.shape:
        raise MeasureError(
            f"latch states {latch_states.shape} do not fit words {words.shape} and masks {masks.shape}")
    differing = int(np.sum(latch_states != words[np.newaxis, :, :]))
    cleared = int(np.sum(~masks))
    return differing + cleared


def check_operating_point(log_path):
    """Refuse a run whose operating point fell back to a transient one (or whose log is missing)."""
    try:
        with open(log_path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the simulation log {log_path}: {error.strerror}") from error
    if not text.strip():
        raise MeasureError(f"the simulation log {log_path} is empty")
    for line in text.splitlines():
        if "transient op" in line.lower():
            raise MeasureError(f"the operating point was not solved ({line.strip()}) in {log_path}")


def bench_supply(waves, node):
    """The corner's supply from signoff, or else the highest value of the supply node."""
    vdd = os.environ.get("SIGNOFF_VDD")
    return float(vdd) if vdd else float(np.max(waves[node]))


def single_release(waves, node, vdd):
    """Time at which the array reset node falls, which it must do exactly once."""
    falls = crossings(waves.time, waves[node], vdd / 2, rising=False)
    if falls.size != 1:
        raise MeasureError(f"the array reset fell {falls.size} times in the table, once was expected")
    return float(falls[0])
