"""Tables and plots of doc/datasheet.md from one signoff pass: spec/values.csv and the run folders.

The datasheet's prose is written by hand. This writes the part between its two generated-section markers
and the PNG plots under doc/plots, each of which says that it is generated and from which run.
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import model  # noqa: E402
from .waveforms import WaveformError, read  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGURATIONS = ("etaprint", "id_array", "id_array_cc")
CORNERS = ("tt", "slow_cold", "fast_hot")
BEGIN = "<!-- generated tables: begin -->"
END = "<!-- generated tables: end -->"

# what each bench simulates
SOURCES = {
    "startup": "extracted array, other blocks schematic, controller in d_cosim",
    "array_eval": "extracted array, other blocks schematic",
    "corner_flips": "extracted array, other blocks schematic",
    "standby": "extracted array, other blocks schematic",
    "cell_offset": "extracted cell",
    "noise": "extracted cell, estimate from .noise",
    "model": "model, on offsets of the extracted array",
    "power_control": "schematic",
    "array_release": "extracted array, other blocks schematic",
    "array_flips": "extracted array, other blocks schematic",
    "array_offset": "extracted array, other blocks schematic",
    "logic_bench": "RTL in Icarus",
    "logic_reset": "RTL in Icarus",
    "flow": "routed controller, OpenSTA",
}

# Benches without a process corner. signoff files their figures under tt, which they are not.
CORNERLESS = {
    "flow": "worst of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, 5% derate; "
            "energy and leakage at the typical Liberty corner",
    "logic_bench": "logic simulation, no corner",
    "logic_reset": "logic simulation, no corner",
}


class DatasheetError(Exception):
    pass


# Inputs

def rows_of(configuration):
    """Every [[spec]] row of a configuration and its included limits, by name."""
    rows = {}
    pending = [os.path.join(ROOT, "signoff", f"{configuration}.toml")]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        included = data.get("include", [])
        pending += [os.path.join(ROOT, name) for name in ([included] if isinstance(included, str) else included)]
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def values_of(run):
    """{row: {(corner, sample): value}} from a run's spec/values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    values = defaultdict(dict)
    for number, record in enumerate(records, start=2):
        try:
            where = record["where"].split()
            sample = int(where[where.index("sample") + 1]) if "sample" in where else None
            extra = " ".join(word for word in where[1:] if "=" in word)
            values[record["row"]][where[0], sample, extra] = float(record["value"])
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path} line {number} is not a row, a place and a value: {record}") from error
    return values


def folder_of(corner, sample, extra=""):
    name = corner if sample is None else f"{corner}_sample_{sample}"
    return name + "".join(f"_{word.replace('=', '_')}" for word in extra.split())


def number(value):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))) - 1)
    return f"{value:.{min(digits, 6)}f}" if abs(value) >= 1e-3 else f"{value:.3g}"


def limit_text(row):
    unit = f" {row.get('unit', '')}".rstrip()
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "max" in row:
        return f"{number(row['max'])}{unit} at most"
    return f"{number(row['min'])}{unit} at least"


# Tables

def electrical_table(rows, values, label):
    lines = [
        "| Row | Limit | Min | Typ (tt) | Max | tt | slow_cold | fast_hot | From |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, row in rows.items():
        found = values.get(name, {})
        bench = row["figure"].split(".")[0]
        title = name + (" (stretch)" if row.get("stretch") else "")
        if not found:
            lines.append(f"| {title} | {limit_text(row)} | not measured in {label} | | | | | | {SOURCES.get(bench, bench)} |")
            continue
        if bench in CORNERLESS:
            shown = ", ".join(number(value) for _, value in sorted(found.items(), key=str))
            lines.append(f"| {title} | {limit_text(row)} | {shown} | | {shown} | {CORNERLESS[bench]} | | | "
                         f"{SOURCES.get(bench, bench)} |")
            continue
        low = min(found, key=found.get)
        high = max(found, key=found.get)
        typical = [value for (corner, _, _), value in sorted(found.items(), key=str) if corner == "tt"]

        def place(key):
            corner, sample, extra = key
            return " ".join(filter(None, [corner, f"die {sample}" if sample else "", extra]))

        per_corner = []
        for corner in CORNERS:
            here = [number(value) for (where, _, _), value in sorted(found.items(), key=str) if where == corner]
            per_corner.append(", ".join(here) if here else "not a corner of this row")
        lines.append(
            f"| {title} | {limit_text(row)} | {number(found[low])} ({place(low)}) | "
            f"{', '.join(number(value) for value in typical) or 'none'} | {number(found[high])} ({place(high)}) | "
            + " | ".join(per_corner) + f" | {SOURCES.get(bench, bench)} |")
    return "\n".join(lines)


def runs_table(rows, values):
    lines = ["| Row | Runs |", "|---|---|"]
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        places = sorted(values.get(name, {}), key=str)
        if places:
            lines.append(f"| {name} | " + ", ".join(f"spec/{bench}/{folder_of(*key)}" for key in places) + " |")
    return "\n".join(lines)


# Plots

def stamp(figure, label):
    figure.text(0.99, 0.01, f"generated by python3 -m etaprint.datasheet from {label}", ha="right", va="bottom",
                fontsize=6, color="0.4")


def corner_plot(path, values, names, titles, label, limits=None):
    figure, axes = plt.subplots(1, len(names), figsize=(3.2 * len(names), 2.8), squeeze=False)
    for axis, name, title in zip(axes[0], names, titles):
        found = values.get(name, {})
        for sample, marker in ((1, "o"), (2, "s")):
            points = [(CORNERS.index(corner), value) for (corner, which, _), value in found.items()
                      if which == sample and corner in CORNERS]
            if points:
                axis.plot(*zip(*sorted(points)), marker, label=f"die {sample}")
        for bound in (limits or {}).get(name, []):
            axis.axhline(bound, color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_xticks(range(len(CORNERS)), CORNERS)
        axis.set_xlim(-0.5, len(CORNERS) - 0.5)
        axis.set_title(title, fontsize=9)
        axis.legend(fontsize=7)
    stamp(figure, label)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    small(path)


def offset_plot(path, cells_path, label):
    rows = []
    with open(cells_path) as handle:
        lines = handle.read().splitlines()
    noise = float(re.search(r"noise_corner_mv (\S+)", lines[0])[1])
    for line in lines[2:]:
        words = line.split()
        rows.append(float(words[4]))
    offsets = np.array(rows)
    inside = offsets[np.isfinite(offsets)]
    window = model.WINDOW * noise
    figure, axis = plt.subplots(figsize=(5.5, 3.0))
    axis.hist(inside, bins=np.linspace(-window, window, 17), color="tab:blue", alpha=0.7,
              label=f"cells within {window:.1f} mV ({inside.size} of {offsets.size})")
    axis.set_xlabel("offset at the corner, mV")
    axis.set_ylabel("cells")
    other = axis.twinx()
    span = np.linspace(-window, window, 400)
    other.plot(span, [model.read_error(value, noise) for value in span], color="tab:red",
               label=f"read error, noise {noise:.2f} mV")
    other.plot(span, [model.masked(model.read_error(value, noise)) for value in span], color="tab:orange",
               label="chance of a cleared mask bit")
    other.set_ylabel("probability")
    other.set_ylim(0, 1.05)
    handles = axis.get_legend_handles_labels()[0] + other.get_legend_handles_labels()[0]
    labels = axis.get_legend_handles_labels()[1] + other.get_legend_handles_labels()[1]
    axis.legend(handles, labels, fontsize=7, loc="upper left")
    stamp(figure, label)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    small(path)


STARTUP_TRACES = (("enable", "enable"), ("xip.vddi", "VDDI"), ("xip.rst", "RST"), ("xip.pre_n", "pre_n"),
                  ("busy", "busy"), ("id_valid", "id_valid"))


def startup_plot(path, table_path, label):
    waves = read(table_path)
    figure, axes = plt.subplots(len(STARTUP_TRACES), 1, figsize=(6.5, 5.0), sharex=True)
    for axis, (node, name) in zip(axes, STARTUP_TRACES):
        axis.plot(waves.time * 1e6, waves[node], linewidth=0.7)
        axis.set_ylabel(name, fontsize=8, rotation=0, ha="right", va="center")
        axis.set_ylim(-0.2, 1.5)
        axis.tick_params(labelsize=7)
    axes[-1].set_xlabel("time, us")
    stamp(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    small(path)


def layout_plot(path, gds, width, height, label):
    from klayout import lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)
    picture = plt.imread(path)
    figure = plt.figure(figsize=(width / 100, height / 100 + 0.2))
    axis = figure.add_axes((0, 0.05, 1, 0.95))
    axis.imshow(picture)
    axis.axis("off")
    stamp(figure, label)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    small(path)


def small(path, colours=48):
    """The PNG rewritten with a palette, which keeps a layout picture to a fraction of its size."""
    from PIL import Image
    with Image.open(path) as picture:
        reduced = picture.convert("RGB").quantize(colours)
    reduced.save(path, optimize=True)


# Datasheet

def write(datasheet, tables):
    with open(datasheet) as handle:
        text = handle.read()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError(f"{datasheet} needs one '{BEGIN}' line and one '{END}' line after it")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    with open(datasheet, "w") as handle:
        handle.write(head + BEGIN + "\n" + tables.strip() + "\n" + END + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's tables and plots from one signoff pass")
    parser.add_argument("build", help="the pass's build/signoff folder, holding a folder for each configuration")
    parser.add_argument("--label", required=True, help="the pass, as the datasheet names it")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"))
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)
    plots = os.path.join(args.doc, "plots")
    os.makedirs(plots, exist_ok=True)

    try:
        sections = []
        every = {}
        for configuration in CONFIGURATIONS:
            rows = rows_of(configuration)
            values = values_of(os.path.join(args.build, configuration))
            every.update(values)
            sections += [f"### {configuration}", "", electrical_table(rows, values, args.label), "",
                         f"Runs, under build/signoff/{configuration}/ of {args.label}:", "", runs_table(rows, values), ""]
        run = os.path.join(args.build, "etaprint", "spec")
        limits = {"ones_fraction": [0.40, 0.60], "corner_flips": [0.10], "masked_fraction": [0.15],
                  "model_agreement": [3]}
        corner_plot(os.path.join(plots, "ones_and_flips.png"), every, ["ones_fraction", "corner_flips"],
                    ["ones fraction (array_eval)", "corner flips against tt"], args.label, limits)
        corner_plot(os.path.join(plots, "model_by_corner.png"), every, ["masked_fraction", "model_agreement"],
                    ["masked fraction (model)", "model flips against transistors, pp"], args.label, limits)
        offset_plot(os.path.join(plots, "offsets_and_noise.png"),
                    os.path.join(run, "model", "fast_hot_sample_1", "cells.txt"),
                    f"{args.label}, model at fast_hot, die 1")
        startup_plot(os.path.join(plots, "startup_tt.png"), os.path.join(run, "startup", "tt_sample_1", "startup.txt"),
                     f"{args.label}, startup at tt, die 1")
        layout_plot(os.path.join(plots, "id_array_layout.png"), os.path.join(args.gds, "id_array.gds"), 900, 420,
                    f"{args.label}, build/gds/id_array.gds")
        layout_plot(os.path.join(plots, "id_cell_layout.png"), os.path.join(args.gds, "id_cell.gds"), 500, 400,
                    f"{args.label}, build/gds/id_cell.gds")
        layout_plot(os.path.join(plots, "id_cell_cc_layout.png"), os.path.join(args.gds, "id_cell_cc.gds"), 500, 400,
                    f"{args.label}, build/gds/id_cell_cc.gds")
        write(os.path.join(args.doc, "datasheet.md"), "\n".join(sections))
    except (OSError, KeyError, DatasheetError, WaveformError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
