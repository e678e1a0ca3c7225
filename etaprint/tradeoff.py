"""Symmetric against common-centroid array: the runs behind doc/tradeoff.md, and the document itself.

Each step writes its result as JSON under build/tradeoff/VARIANT/, so a step that failed can be run again
alone. `make tradeoff` runs every step and then writes the document from what they found.
"""

import argparse
import itertools
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join("build", "tradeoff")
DOCUMENT = os.path.join("doc", "tradeoff.md")

DIES = 16
CORNER_DIES = 2
CORNERS = ("tt", "slow_cold", "fast_hot")
ROWS, COLUMNS = 8, 16
DRIVERS = ["spice/reset_driver.spice", "spice/row_driver.spice", "spice/column_buffer.spice"]


class TradeError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    key: str
    title: str
    config: str
    array: str
    cell: str
    whole: str  # configuration of the whole circuit with this array


VARIANTS = {
    "symmetric": Variant("symmetric", "symmetric", "signoff/id_array.toml", "id_array", "id_cell",
                         "signoff/etaprint.toml"),
    "cc": Variant("cc", "common-centroid", "signoff/id_array_cc.toml", "id_array_cc", "id_cell_cc",
                  "build/variant_cc/etaprint.toml"),
}


# Bit balance

def parse_bits(text, where):
    text = text.strip()
    if len(text) != ROWS * COLUMNS or set(text) - {"0", "1"}:
        raise TradeError(f"{where} does not hold {ROWS * COLUMNS} bits of 0 and 1")
    return np.array([char == "1" for char in text]).reshape(ROWS, COLUMNS)


def balance(dies):
    """Bit balance over dies as the chip ID paper measured it: ones fraction, column means, Hamming distance."""
    if len(dies) < 2:
        raise TradeError("bit balance needs two dies at least")
    stack = np.array(dies, dtype=float)
    ones = stack.mean(axis=(1, 2))
    distances = [int(np.sum(a != b)) for a, b in itertools.combinations(np.array(dies, dtype=bool), 2)]
    return {
        "dies": len(dies),
        "ones_mean": float(ones.mean()),
        "ones_standard_error": float(ones.std(ddof=1) / math.sqrt(len(ones))),
        "ones_low": float(ones.min()),
        "ones_high": float(ones.max()),
        "column_means": [float(value) for value in stack.mean(axis=(0, 1))],
        "hamming_mean": float(np.mean(distances)),
        "hamming_low": min(distances),
        "hamming_high": max(distances),
    }


def column_trend(column_means):
    """Slope of a straight line through the column means, in ones fraction per column."""
    columns = np.arange(len(column_means))
    return float(np.polyfit(columns, np.asarray(column_means), 1)[0])


def flip_fraction(corner, typical):
    corner, typical = np.asarray(corner, dtype=bool), np.asarray(typical, dtype=bool)
    if corner.shape != typical.shape:
        raise TradeError(f"cannot compare {corner.shape} bits with {typical.shape}")
    return float(np.mean(corner != typical))


# Runs through signoff

def signoff_sim(config, bench, corners, samples, out, jobs):
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--samples", str(samples),
               "-j", str(jobs), "--out", out]
    os.makedirs(os.path.dirname(os.path.join(ROOT, out)), exist_ok=True)
    with open(os.path.join(ROOT, out + ".log"), "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(ROOT, out + ".log")) as handle:
        last = handle.read().strip().splitlines()[-1:] or [""]
    if done.returncode != 0:
        raise TradeError(f"{' '.join(command)} exited {done.returncode}: {last[0]}")
    return os.path.join(ROOT, out, "spec", bench)


def run_bits(folder, corner, sample):
    path = os.path.join(folder, f"{corner}_sample_{sample}", "bits.txt")
    try:
        with open(path) as handle:
            return parse_bits(handle.read(), path)
    except OSError as error:
        raise TradeError(f"cannot read {path}: {error}") from error


def printed(path):
    """{name: value} of every 'name = number' line of a run's log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TradeError(f"cannot read {path}: {error}") from error
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)
            if re.fullmatch(r"[-+0-9.eE]+|nan|inf", value)}


def dies_step(variant, jobs):
    """array_release of DIES dies at tt and of the first two at the extreme corners."""
    out = os.path.join(OUT, variant.key)
    typical = signoff_sim(variant.config, "array_release", ["tt"], DIES, os.path.join(out, "dies"), jobs)
    extreme = signoff_sim(variant.config, "array_release", list(CORNERS[1:]), CORNER_DIES,
                          os.path.join(out, "corners"), jobs)
    bits = {sample: run_bits(typical, "tt", sample) for sample in range(1, DIES + 1)}
    corners = {}
    for corner in CORNERS:
        for sample in range(1, CORNER_DIES + 1):
            here = bits[sample] if corner == "tt" else run_bits(extreme, corner, sample)
            corners[f"{corner} {sample}"] = {"ones": float(here.mean()), "flips": flip_fraction(here, bits[sample])}
    return {"balance": balance(list(bits.values())), "corners": corners,
            "runs": f"signoff sim {variant.config} array_release, tt with {DIES} samples and "
                    f"{', '.join(CORNERS[1:])} with {CORNER_DIES}"}


def model_step(variant, jobs):
    """The model of dies 1 and 2 at every corner, in the whole circuit with this array."""
    folder = signoff_sim(variant.whole, "model", list(CORNERS), CORNER_DIES, os.path.join(OUT, variant.key, "model"),
                         jobs)
    return model_figures(variant, folder)


def model_figures(variant, folder):
    """What each model run printed, from the command logs under a finished run's folder."""
    found = {}
    for corner in CORNERS:
        for sample in range(1, CORNER_DIES + 1):
            figures = printed(os.path.join(folder, f"{corner}_sample_{sample}", "command.log"))
            missing = {"masked_fraction", "residual_error", "offset_sigma_mv"} - set(figures)
            if missing:
                raise TradeError(f"the model at {corner} sample {sample} printed no {', '.join(sorted(missing))}")
            found[f"{corner} {sample}"] = {name: figures[name] for name in
                                           ("masked_fraction", "residual_error", "offset_sigma_mv", "noise_mv")
                                           if name in figures}
    return {"model": found, "runs": f"signoff sim {variant.whole} model at {', '.join(CORNERS)}, "
                                    f"{CORNER_DIES} samples"}


# Area

def area_step(variant):
    """Outline of the drawn array, from its GDS, and the pitch of its cell, from the layout script's plan."""
    import klayout.db as db
    path = os.path.join(ROOT, "build", "gds", f"{variant.array}.gds")
    if not os.path.exists(path):
        raise TradeError(f"{path} is missing, run make first")
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(variant.array)
    if top is None:
        raise TradeError(f"{path} has no cell {variant.array}")
    box = top.dbbox()
    plan = layout_module().plan_of(variant.array)
    return {"array_um": (box.width(), box.height()), "cell_um": (2 * plan.half_width / 1e3, plan.height / 1e3)}


def area_figures(found):
    width, height = found["array_um"]
    cell_width, cell_height = found["cell_um"]
    return {"array_um2": width * height, "bit_with_dummies_um2": width * height / (ROWS * COLUMNS),
            "bit_without_dummies_um2": cell_width * cell_height}


# RST load

def rst_load_step(variant):
    """Charge that one fall of RST draws from its source, per core cell, on the extracted array at tt."""
    netlist = extracted(variant)
    folder = os.path.join(ROOT, OUT, variant.key, "rst_load")
    os.makedirs(folder, exist_ok=True)
    grounded = " ".join(["0"] * (ROWS + 2 * COLUMNS))
    deck = "\n".join([
        f"RST load of {variant.array}",
        f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {netlist}",
        ".param vdd=1.2",
        "VDDI vddi 0 {vdd}",
        "VRST rst 0 pwl(0 {vdd} 5n {vdd} 5.3n 0)",
        f"XARRAY rst {grounded} vddi 0 {variant.array}",
        ".control",
        "tran 10p 25n",
        "meas tran charge integ i(VRST) from=4.9n to=25n",
        f"print abs(charge) / 1.2 / {ROWS * COLUMNS}",
        ".endc", ".end", ""])
    with open(os.path.join(folder, "rst_load.sp"), "w") as handle:
        handle.write(deck)
    from .ngspice_session import environment
    log = subprocess.run(["ngspice", "-b", "rst_load.sp"], cwd=folder, env=environment(folder),
                         capture_output=True, text=True)
    found = re.search(r"(?m)^abs\(charge\)\s*/\s*1\.2\s*/\s*\d+\s*=\s*(\S+)", log.stdout)
    if log.returncode != 0 or not found:
        raise TradeError(f"the RST load run in {folder} failed")
    return {"rst_load_ff": float(found[1]) * 1e15}


def extract_step(variant):
    """The extracted netlist of the array, made by signoff extract, for the steps that simulate it."""
    command = ["signoff", "extract", variant.config, variant.array]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    path = extracted(variant)
    if done.returncode != 0:
        raise TradeError(f"{' '.join(command)} failed: {(done.stdout + done.stderr)[-300:]}")
    return {"netlist": os.path.relpath(path, ROOT), "runs": " ".join(command)}


def extracted(variant):
    path = os.path.join(ROOT, "build", "extracted", f"{variant.array}.spice")
    if not os.path.exists(path):
        raise TradeError(f"{path} is missing, run the extract step first")
    return path


# Gradient

# Exaggerated threshold gradients, far above a real die's few mV/mm, so that the shift that each gives
# an offset stands well clear of the bisection's resolution. On the pair alone the shift is the pair's
# lever arm times the gradient. On every device the mirrored RST pMOS, about 5 um apart, moved offsets by
# several mV at 0.5 mV/um, so that gradient is five times smaller.
PAIR_GRADIENT = 5e-4     # V/um
CELL_GRADIENT = 1e-4     # V/um
FLAT_SPAN = 4e-3
PAIR_SPAN = 1e-3
CELL_SPAN = 4e-3
RESOLUTION = 1e-5

# schematic device of each (mismatch group, side), the side being the node that the device acts on
ROLES = {
    "xmn1": ("pair", "q"), "xmn2": ("pair", "qb"),
    "xmp1": ("cross_pmos", "q"), "xmp3": ("cross_pmos", "qb"),
    "xmp2": ("reset_pmos", "q"), "xmp4": ("reset_pmos", "qb"),
    "xmr1": ("reset_nmos", "q"), "xmr2": ("reset_nmos", "qb"),
    "xms1": ("sense", "q"), "xms2": ("sense", "qb"),
    "xma1": ("access", "q"), "xma2": ("access", "qb"),
}


def layout_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("id_array_layout", os.path.join(ROOT, "layout", "id_array.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def role_positions(placed):
    """{(row, column): {(group, side): (x, y)}}: each role's centroid in um, fingers of one device together."""
    found = {}
    for key, devices in placed.items():
        points = {}
        for name, position in devices.items():
            base = name.lower()
            if base not in ROLES and base[:-1] in ROLES:
                base = base[:-1]
            if base not in ROLES:
                raise TradeError(f"cell {key} has a device {name} of no known role")
            points.setdefault(ROLES[base], []).append(position)
        missing = set(ROLES.values()) - set(points)
        if missing:
            raise TradeError(f"cell {key} has no device for {sorted(missing)}")
        found[key] = {role: tuple(np.mean(np.array(spots), axis=0)) for role, spots in points.items()}
    if len(found) != ROWS * COLUMNS:
        raise TradeError(f"the placement holds {len(found)} core cells, not {ROWS * COLUMNS}")
    return found


def lever_arms(roles):
    """Offset moved per unit of threshold gradient, in um, for every cell: Q-side pair less QB-side pair."""
    arms = {}
    for key, spots in roles.items():
        q, qb = np.array(spots["pair", "q"]), np.array(spots["pair", "qb"])
        arms[key] = tuple(float(value) for value in q - qb)
    return arms


def device_role(device, cell, groups, devices):
    """(group, side) of an extracted device, by connectivity alone."""
    group = groups[device.name]
    q, qb = cell.q, cell.qb
    if group in ("pair", "reset_pmos", "reset_nmos"):
        if q in device.diffusions:
            return group, "q"
        if qb in device.diffusions:
            return group, "qb"
    elif group == "cross_pmos":
        return group, "q" if device.gate == qb else "qb"
    elif device.gate in (q, qb):
        return "sense", "q" if device.gate == q else "qb"
    else:
        for other in devices:
            if other.gate in (q, qb) and other.diffusions & device.diffusions - {"0", "vss"}:
                return "access", "q" if other.gate == q else "qb"
    raise TradeError(f"cannot tell the role of {device.name} in cell {cell.key}")


def gradient_alters(bench, roles, axis, volts_per_um, groups=None):
    """alter lines that shift each core device's threshold in proportion to its drawn position.

    groups limits the shift to the devices of those mismatch groups.
    """
    index = {"x": 0, "y": 1}[axis]
    centre = np.mean([spot[index] for spots in roles.values() for spot in spots.values()])
    lines = []
    for cell in bench.cells:
        subcircuit = bench.copy.netlist.subcircuits[cell.subcircuit]
        members = [device for device in subcircuit.devices if device.name in cell.groups]
        for device in members:
            if groups and cell.groups[device.name] not in groups:
                continue
            role = device_role(device, cell, cell.groups, members)
            shift = volts_per_um * (roles[cell.row, cell.column][role][index] - centre)
            lines.append(f"alter @n.{cell.device_path(device)}[delvto]={shift:.9g}")
    return lines


def finder_bench(variant, folder, roles=None, axis=None, volts_per_um=0.0, groups=None):
    """The offset finder's bench on the extracted array at tt without mismatch, with a gradient if asked."""
    from . import bench_copy, ngspice_session
    netlist = bench_copy.schematic(DRIVERS) + open(extracted(variant)).read()
    bench = ngspice_session.Bench(folder, bench_copy.header("tt"), netlist, single=False)
    if volts_per_um:
        extra = gradient_alters(bench, roles, axis, volts_per_um, groups)
        plain = bench.alters
        bench.alters = lambda: plain() + extra
    return bench


def bisected(bench, centre, span):
    from . import bisection, ngspice_session
    with ngspice_session.Session(bench) as session:
        offsets = bisection.bisect(session.decide, [cell.key for cell in bench.cells], centre=centre,
                                   span=span, resolution=RESOLUTION)
    return {key: offset.value for key, offset in offsets.items()}


def flat_step(variant):
    """Every core cell's systematic offset: the extracted array without mismatch and without a gradient."""
    bench = finder_bench(variant, os.path.join(ROOT, OUT, variant.key, "flat"))
    offsets = bisected(bench, None, FLAT_SPAN)
    return {"flat_mv": {key: value * 1e3 for key, value in offsets.items()},
            "runs": f"offset finder on the extracted {variant.array} at tt without mismatch, "
                    f"{bench.runs} releases"}


def gradient_step(variant, axis, pair_only):
    """Every core cell's offset under a threshold gradient, on the pair alone or on every device.

    On the pair alone the shift checks the pair's lever arm from the placement. On every device it gives the
    cell's whole lever arm, which the other devices' own arms and weights add to.
    """
    placed = layout_module().device_positions(variant.array)
    roles = role_positions(placed)
    arms = lever_arms(roles)
    flat = {key: value * 1e-3 for key, value in load(variant, "flat")["flat_mv"].items()}
    index = {"x": 0, "y": 1}[axis]
    gradient, span = (PAIR_GRADIENT, PAIR_SPAN) if pair_only else (CELL_GRADIENT, CELL_SPAN)
    name = f"gradient_{'pair_' if pair_only else ''}{axis}"
    bench = finder_bench(variant, os.path.join(ROOT, OUT, variant.key, name), roles, axis, gradient,
                         {"pair"} if pair_only else None)
    keys = {cell.key: (cell.row, cell.column) for cell in bench.cells}
    if set(keys) != set(flat):
        raise TradeError("the flat step holds other cells than the bench")
    predicted = {key: gradient * arms[place][index] for key, place in keys.items()}
    centre = {key: flat[key] + (predicted[key] if pair_only else 0.0) for key in keys}
    offsets = bisected(bench, centre, span)

    moved = np.array([offsets[key] - flat[key] for key in keys])
    expected = np.array([predicted[key] for key in keys])
    slope = float(moved @ expected / (expected @ expected)) if np.any(expected) else math.nan
    return {
        "axis": axis, "pair_only": pair_only, "gradient_mv_per_um": gradient * 1e3,
        "lever_um": {f"{row} {column}": arms[row, column] for row, column in keys.values()},
        "moved_mv": {key: float(value) * 1e3 for key, value in zip(keys, moved)},
        "arm_um": {key: float(value) / gradient for key, value in zip(keys, moved)},
        "predicted_mv": {key: float(value) * 1e3 for key, value in zip(keys, expected)},
        "slope": slope,
        "residual_rms_mv": float(np.sqrt(np.mean((moved - expected) ** 2))) * 1e3,
        "runs": f"offset finder on the extracted {variant.array} at tt without mismatch, "
                f"{gradient * 1e3:g} mV/um along {axis} on {'the pair' if pair_only else 'every device'}, "
                f"{bench.runs} releases",
    }


# Document

BEGIN = "<!-- generated tables: begin -->"
END = "<!-- generated tables: end -->"


def fixed(value, digits=3):
    return "n/a" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def systematic(flat_mv):
    """Largest magnitude of the offsets without mismatch over inner core cells and over edge core cells."""
    inner, edge = [], []
    for key, value in flat_mv.items():
        row, column = map(int, re.fullmatch(r"xr(\d+)c(\d+)", key).groups())
        (edge if row in (0, ROWS - 1) or column in (0, COLUMNS - 1) else inner).append(abs(value))
    return max(inner), max(edge)


def arm_text(arms, index):
    values = np.array([arm[index] for arm in arms.values()])
    return f"{values.min():+.3f} to {values.max():+.3f}"


def tables(found):
    keys = list(VARIANTS)
    titles = [VARIANTS[key].title for key in keys]
    rows = []

    def add(name, *values):
        rows.append(f"| {name} | " + " | ".join(values) + " |")

    areas = {key: area_figures(found[key]["area"]) for key in keys}
    add("array with its dummies and edge wiring (um2)", *(fixed(areas[key]["array_um2"], 0) for key in keys))
    add("area a bit, with dummies and edge wiring (um2)", *(fixed(areas[key]["bit_with_dummies_um2"], 1) for key in keys))
    add("area a bit, the cell pitch alone (um2)", *(fixed(areas[key]["bit_without_dummies_um2"], 1) for key in keys))
    base = areas["symmetric"]["bit_with_dummies_um2"]
    add("area a bit against the symmetric array", *(f"{areas[key]['bit_with_dummies_um2'] / base - 1:+.0%}" for key in keys))

    balances = {key: found[key]["dies"]["balance"] for key in keys}
    add(f"mean ones fraction over {DIES} dies at tt, with its standard error",
        *(f"{balances[key]['ones_mean']:.3f} +- {balances[key]['ones_standard_error']:.3f}" for key in keys))
    add("lowest and highest ones fraction of a die",
        *(f"{balances[key]['ones_low']:.3f} to {balances[key]['ones_high']:.3f}" for key in keys))
    add("mean Hamming distance between dies (64 for ideal IDs)",
        *(f"{balances[key]['hamming_mean']:.1f}" for key in keys))
    add("slope of the column means, per column",
        *(f"{column_trend(balances[key]['column_means']):+.4f}" for key in keys))

    pairs = {key: found[key]["gradient_pair_x"] for key in keys}
    add("pair lever arm in x from the placement, lowest to highest over the cells (um)",
        *(arm_text(pairs[key]["lever_um"], 0) for key in keys))
    add("pair lever arm in y from the placement (um)",
        *(arm_text(pairs[key]["lever_um"], 1) for key in keys))
    add(f"shift with {PAIR_GRADIENT * 1e3:g} mV/um along x on the pair alone, measured over predicted",
        *(fixed(pairs[key]["slope"], 2) for key in keys))
    for axis in ("x", "y"):
        cells = {key: np.array(list(found[key][f"gradient_{axis}"]["arm_um"].values())) for key in keys}
        add(f"whole cell's lever arm in {axis}, every device under {CELL_GRADIENT * 1e3:g} mV/um, lowest to "
            "highest (um)", *(f"{cells[key].min():+.2f} to {cells[key].max():+.2f}" for key in keys))
    flats = {key: systematic(found[key]["flat"]["flat_mv"]) for key in keys}
    add("systematic offset, largest over inner core cells (mV)", *(fixed(flats[key][0], 3) for key in keys))
    add("systematic offset, largest over edge core cells (mV)", *(fixed(flats[key][1], 3) for key in keys))

    for corner in CORNERS:
        for sample in range(1, CORNER_DIES + 1):
            place = f"{corner} {sample}"
            add(f"die {sample} at {corner}: ones fraction, flips from tt",
                *(f"{found[key]['dies']['corners'][place]['ones']:.3f}, "
                  f"{found[key]['dies']['corners'][place]['flips']:.1%}" for key in keys))
    for sample in range(1, CORNER_DIES + 1):
        add(f"die {sample}: offset sigma at tt, model (mV)",
            *(fixed(found[key]["model"]["model"][f"tt {sample}"]["offset_sigma_mv"], 1) for key in keys))
    worst = {}
    for key in keys:
        model = found[key]["model"]["model"]
        place = max(model, key=lambda where: model[where]["masked_fraction"])
        worst[key] = (place, model[place])
    add("masked fraction at the worst corner and die, model",
        *(f"{worst[key][1]['masked_fraction']:.1%} ({worst[key][0]})" for key in keys))
    add("residual error of a kept bit there, model", *(f"{worst[key][1]['residual_error']:.1e}" for key in keys))
    add("RST load a core cell, extracted, tt (fF)", *(fixed(found[key]["rst_load"]["rst_load_ff"], 1) for key in keys))

    header = "| figure | " + " | ".join(titles) + " |\n|---|" + "---|" * len(keys)
    columns = "| column | " + " | ".join(titles) + " |\n|---|" + "---|" * len(keys)
    columns += "".join(f"\n| {column} | " + " | ".join(f"{balances[key]['column_means'][column]:.3f}" for key in keys)
                       + " |" for column in range(COLUMNS))
    runs = "\n".join(f"- {VARIANTS[key].title}, {step}: {found[key][step]['runs']}" for key in keys
                     for step in ("dies", "model", "flat", "gradient_pair_x", "gradient_x", "gradient_y")
                     if "runs" in found[key][step])
    return (f"{header}\n" + "\n".join(rows) + f"\n\nMean of each column over the {DIES} dies at tt:\n\n{columns}\n\n"
            f"Runs:\n\n{runs}\n")


def document(label, path=DOCUMENT):
    found = {key: {step: load(VARIANTS[key], step) for step in ("area", "rst_load", "dies", "model", "flat",
                                                                 "gradient_pair_x", "gradient_x", "gradient_y")} for key in VARIANTS}
    full = os.path.join(ROOT, path)
    with open(full) as handle:
        text = handle.read()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TradeError(f"{path} needs one {BEGIN} line followed by one {END} line")
    generated = (f"{BEGIN}\n<!-- written by python3 -m etaprint.tradeoff document from {label} -->\n\n"
                 f"{tables(found)}\n{END}")
    text = text[:text.index(BEGIN)] + generated + text[text.index(END) + len(END):]
    with open(full, "w") as handle:
        handle.write(text)


def save(variant, step, found):
    folder = os.path.join(ROOT, OUT, variant.key)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{step}.json"), "w") as handle:
        json.dump(found, handle, indent=1)


def load(variant, step):
    path = os.path.join(ROOT, OUT, variant.key, f"{step}.json")
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise TradeError(f"cannot read the {step} step of the {variant.title} array ({path}): {error}") from error


STEPS = {
    "extract": lambda variant, jobs: extract_step(variant),
    "area": lambda variant, jobs: area_step(variant),
    "rst_load": lambda variant, jobs: rst_load_step(variant),
    "dies": dies_step,
    "model": model_step,
    "flat": lambda variant, jobs: flat_step(variant),
    "gradient_pair_x": lambda variant, jobs: gradient_step(variant, "x", True),
    "gradient_x": lambda variant, jobs: gradient_step(variant, "x", False),
    "gradient_y": lambda variant, jobs: gradient_step(variant, "y", False),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the symmetric and common-centroid arrays compared")
    parser.add_argument("step", choices=[*STEPS, "document"])
    parser.add_argument("--variant", choices=list(VARIANTS), action="append")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--label", help="the runs that the document names, with the document step")
    args = parser.parse_args(argv)
    try:
        if args.step == "document":
            if not args.label:
                raise TradeError("the document step needs --label, the runs it comes from")
            document(args.label)
            return 0
        for key in args.variant or list(VARIANTS):
            variant = VARIANTS[key]
            save(variant, args.step, STEPS[args.step](variant, args.jobs))
    except (OSError, TradeError) as error:
        print(f"tradeoff failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
