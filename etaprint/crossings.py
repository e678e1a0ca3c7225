"""Block figures at the crossings of the supply and temperature ranges, written up as doc/crossings.md."""

import argparse
import glob
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# blocks that each bench stands for
BLOCKS = {
    "cell_offset": "id_cell",
    "reset_driver": "reset_driver",
    "row_driver": "row_driver",
    "column_buffer": "column_buffer",
    "power_control": "power_header, power_control, output_clamp",
    "array_release": "id_array",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma {NUMBER}\))?$")
SECONDS = re.compile(r"_s$")
CLOSING = "Not a sign-off."
REFUSED = "SIGNOFF ERROR"


class CrossingsError(Exception):
    pass


@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    failure: str = ""


@dataclass
class Row:
    name: str
    path: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False

    def holds(self, least, greatest):
        return (self.low is None or least >= self.low) and (self.high is None or greatest <= self.high)

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"


# signoff's summary of one bench

def parse_figures(text):
    """name=value or name=least..greatest(sigma s) items, or None where the text is a failure."""
    figures = {}
    for item in text.split(", "):
        match = FIGURE.match(item)
        if not match:
            return None
        least = float(match[2])
        greatest = float(match[3]) if match[3] else least
        text_value = match[2] if least == greatest else f"{match[2]} to {match[3]}"
        figures[match[1]] = (least, greatest, text_value)
    return figures


def read_log(text, bench, corners):
    """Runs of one `signoff sim` call, keyed by corner and the rest of signoff's label."""
    lines = text.splitlines()
    refused = [line for line in lines if line.startswith(REFUSED)]
    if refused:
        return {(corner, ""): Run(failure=refused[0]) for corner in corners}
    if not any(line.startswith(CLOSING) for line in lines):
        raise CrossingsError(f"the log of {bench} has no closing line '{CLOSING}', so signoff did not finish")

    label = re.compile(rf"^{re.escape(bench)} ([^\s:]+)((?: [^:]*)?): (.*)$")
    runs = {}
    for number, line in enumerate(lines, 1):
        match = label.match(line)
        if not match:
            continue
        corner, variant, text = match[1], match[2].strip(), match[3]
        if corner not in corners:
            raise CrossingsError(f"line {number} of the log of {bench} names corner '{corner}', "
                                 f"which is not one of {', '.join(corners)}")
        if (corner, variant) in runs:
            raise CrossingsError(f"line {number} of the log of {bench} repeats {corner} {variant}".rstrip())
        figures = parse_figures(text)
        runs[corner, variant] = Run(figures=figures) if figures is not None else Run(failure=text)

    for corner in corners:
        if not any(key[0] == corner for key in runs):
            runs[corner, ""] = Run(failure="signoff printed no result for this corner")
    return runs


def read_bench(folder, bench, corners):
    path = os.path.join(folder, f"{bench}.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error.strerror}") from error
    if not text.strip():
        raise CrossingsError(f"{path} is empty")
    return read_log(text, bench, corners)


def read_note(path):
    """First line of a file that the make target leaves beside each log, or None."""
    try:
        with open(path) as handle:
            return " ".join(handle.readline().split()) or None
    except OSError:
        return None


def cpu_minutes(path):
    note = read_note(path)
    try:
        return sum(float(word) for word in note.split()) / 60
    except (AttributeError, ValueError):
        return None


# limits

def read_rows(paths):
    """Every [[spec]] row of the sign-off configurations, by figure."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            configuration = tomllib.load(handle)
        for spec in configuration.get("spec", []):
            row = Row(spec["name"], os.path.relpath(path, ROOT), spec.get("min"), spec.get("max"),
                      spec.get("unit", ""), spec.get("stretch", False))
            if row.low is not None or row.high is not None:
                rows.setdefault(spec["figure"], []).append(row)
    return rows


# document

def commit():
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise CrossingsError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    changed = sorted(line[3:] for line in git("status", "--porcelain").splitlines())
    return head, changed


def variants(runs, corners):
    found = sorted({variant for corner, variant in runs if corner in corners})
    return found or [""]


def cell(runs, corner, names, figure):
    """The figure's text at one crossing over the bench's variants, 'failed' where a run failed."""
    texts = []
    for variant in names:
        run = runs.get((corner, variant))
        if run is None or run.failure:
            texts.append("failed")
        elif figure in run.figures:
            texts.append(run.figures[figure][2])
        else:
            texts.append("not printed")
    return texts[0] if len(set(texts)) == 1 else " / ".join(texts)


def judge(runs, corners, figure, figure_rows):
    """Each row that the figure misses, with the run's label and value."""
    missed = []
    for (corner, variant), run in sorted(runs.items(), key=lambda item: (corners.index(item[0][0]), item[0][1])):
        if run.failure or figure not in run.figures:
            continue
        least, greatest, text = run.figures[figure]
        missed += [(row, f"{corner} {variant}".strip(), text) for row in figure_rows if not row.holds(least, greatest)]
    return missed


def drawn_cells(cells):
    drawn = [entry["name"] for entry in cells if entry.get("layout")]
    if not drawn:
        return "Every block is simulated as its schematic."
    return (f"{' and '.join(drawn)} {'is' if len(drawn) == 1 else 'are'} simulated from the extracted layout, "
            "and every other block as its schematic.")


def render(corners, configuration, cells, results, rows, head, changed, notes):
    lines = [
        "# Blocks at the crossings of the supply and temperature ranges",
        "",
        "This file is written by `make crossings` through etaprint/crossings.py, from the runs in",
        "build/signoff/crossings. Change bench/crossings.toml or the script rather than this file.",
        "",
        "Before the corners count as closed, we run each block's shortest testbench once at the crossings",
        "that the supply range (1.08 to 1.32 V) and the temperature range (-40 to 125 C) allow, beside the",
        "three corners that CI signs off (tt, slow_cold and fast_hot). The passives (res, cap and hbt) sit at",
        "the opposite corner to the transistors, bcs with slow transistors and wcs with fast ones. The skewed",
        "corners sf and fs have no slow or fast side, so their passives stay typical. They run at the typical",
        "supply and at 25 C, so that the skew alone moves their figures against tt.",
        "",
        "| corner | transistors | supply | temperature | res, cap, hbt |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        entry = configuration[corner]
        passives = entry.get("res", "typ")
        lines.append(f"| {corner} | {entry['process']} | {entry['vdd']:g} V | {entry['temp']:g} C | {passives} |")

    lines += [
        "",
        "The limit of a figure is that of every row in signoff/*.toml that holds the same figure of the same",
        "testbench, applied here at each crossing. A figure without such a row is recorded with its value alone.",
        "The two testbenches that release the whole array draw dies 1 and 2 (seeds 1 and 2), because signoff",
        "draws no fewer than two, and their figures give the range over both dies. power_control runs with",
        "enable left high and with a 1 us enable pulse (enable_pulse 0 and 1), and where the two differ both",
        "are given in that order. Measures in plain seconds (named *_s) are left out, because each deck prints",
        "them scaled as well.",
        drawn_cells(cells),
        "",
        "## Results",
        "",
        "| block | testbench | figure | limit | " + " | ".join(corners) + " | status |",
        "|---|---|---|---|" + "---|" * len(corners) + "---|",
    ]
    problems, failing = [], 0
    for bench, runs in results.items():
        names = variants(runs, corners)
        for corner in corners:
            for variant in names:
                run = runs.get((corner, variant))
                if run is None or run.failure:
                    reason = run.failure if run else "no run"
                    problems.append(f"- {bench} at {corner} {variant}".rstrip() + f" failed to run: {reason}")
                    failing += 1

        # Figures in plain seconds are the measures that the decks scale into their printed figures.
        printed = []
        for run in runs.values():
            printed += [name for name in run.figures if name not in printed and not SECONDS.search(name)]
        if not printed:
            printed = ["(none)"]
        printed.sort(key=lambda name: f"{bench}.{name}" not in rows)
        for name in printed:
            figure_rows = rows.get(f"{bench}.{name}", [])
            missed = judge(runs, corners, name, figure_rows)
            failed = [corner for corner in corners if "failed" in cell(runs, corner, names, name)]
            if figure_rows:
                limits = sorted({row.limit() for row in figure_rows})
                limit = "; ".join(limits) + " (" + ", ".join(row.name for row in figure_rows) + ")"
            else:
                limit = "no row"
            parts = []
            if missed:
                parts.append("missed at " + ", ".join(sorted({label for _, label, _ in missed})))
            if failed:
                parts.append("failed at " + ", ".join(failed))
            status = ", ".join(parts) or ("met" if figure_rows else "recorded")
            values = " | ".join(cell(runs, corner, names, name) for corner in corners)
            lines.append(f"| {BLOCKS.get(bench, bench)} | {bench} | {name} | {limit} | {values} | {status} |")
            for row, label, text in missed:
                kind = "stretch row" if row.stretch else "row"
                problems.append(f"- {bench}.{name} at {label} is {text}, outside {kind} {row.name} "
                                f"({row.limit()}, {row.path})")
                failing += not row.stretch

    lines += ["", "## Misses and failures", ""]
    lines += problems or ["Every testbench ran at every crossing, and every figure that has a row met it."]

    lines += [
        "",
        "## Runs",
        "",
        f"The runs were made on commit {head}"
        + (", with these files changed in the working tree: " + ", ".join(changed) + "." if changed else ", "
           "with a clean working tree."),
        "CPU is the user and system time of each `signoff sim` call and everything it started.",
        "",
        "| testbench | command | CPU |",
        "|---|---|---|",
    ]
    total = 0.0
    for bench in results:
        command, minutes = notes[bench]
        total += minutes or 0.0
        cpu = f"{minutes:.1f} min" if minutes is not None else "not recorded"
        lines.append(f"| {bench} | `{command or 'not recorded'}` | {cpu} |")
    lines += ["", f"The CPU time of all runs adds up to {total:.1f} min."]
    return "\n".join(lines) + "\n", failing


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the crossings document from the signoff sim logs")
    parser.add_argument("configuration")
    parser.add_argument("folder")
    parser.add_argument("document")
    parser.add_argument("--corners", required=True, help="the crossings run, with commas between them")
    parser.add_argument("--rows", nargs="*", help="files that hold the limits (default: signoff/*.toml)")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")

    try:
        with open(args.configuration, "rb") as handle:
            configuration = tomllib.load(handle)
        defined = {entry["name"]: entry for entry in configuration["corner"]}
        unknown = [corner for corner in corners if corner not in defined]
        if unknown:
            raise CrossingsError(f"{args.configuration} defines no corner {', '.join(unknown)}")
        benches = [entry["name"] for entry in configuration["bench"]]
        cells = configuration.get("cell", [])
        rows = read_rows(args.rows or sorted(glob.glob(os.path.join(ROOT, "signoff", "*.toml"))))
        head, changed = commit()
    except (OSError, KeyError, tomllib.TOMLDecodeError, CrossingsError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    results, notes = {}, {}
    for bench in benches:
        try:
            results[bench] = read_bench(args.folder, bench, corners)
        except CrossingsError as error:
            results[bench] = {(corner, ""): Run(failure=f"unreadable log ({error})") for corner in corners}
        notes[bench] = (read_note(os.path.join(args.folder, f"{bench}.cmd")),
                        cpu_minutes(os.path.join(args.folder, f"{bench}.cpu")))

    document = os.path.relpath(os.path.abspath(args.document), ROOT)
    changed = [path for path in changed if path != document]
    text, failing = render(corners, defined, cells, results, rows, head, changed, notes)
    with open(args.document, "w") as handle:
        handle.write(text)
    if failing:
        print(f"crossings: {failing} failed runs or missed rows, listed in {args.document}", file=sys.stderr)
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
