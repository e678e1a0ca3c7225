"""Corner flips: one die released at its corner and again at typical, with the same seed.

Run by signoff as a command bench. The corner's own header is used as given; a copy of it with the model
sections, temperature and supply of the typical corner draws the same die, because a seed draws the same
mismatch in every model section.
"""

import os
import re
import subprocess
import sys
import tomllib

from . import array_eval, measure
from .measure import MeasureError
from .waveforms import WaveformError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "bench", "array_eval.sp")
LIMITS = os.path.join(ROOT, "signoff", "etaprint.limits.toml")
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["spice/etaprint_analog.spice"]

# model section of each corner file at the typical corner
TYPICAL_SECTIONS = {
    "cornerMOSlv.lib": "mos_tt",
    "cornerMOShv.lib": "mos_tt",
    "cornerRES.lib": "res_typ",
    "cornerCAP.lib": "cap_typ",
    "cornerHBT.lib": "hbt_typ",
    "cornerDIO.lib": "dio_tt",
}


class FlipError(Exception):
    pass


def typical_corner(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    for corner in limits.get("corner", []):
        if corner.get("name") == "tt":
            return float(corner["vdd"]), float(corner["temp"])
    raise FlipError(f"{path} has no corner named tt")


def typical_header(text, vdd, temp):
    """The same header with the typical model sections, temperature and supply."""
    lines = []
    changed = {"temp": False, "vdd": False}
    sections = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            name = os.path.basename(words[1])
            if name not in TYPICAL_SECTIONS:
                raise FlipError(f"header names a model file that has no typical section here: {name}")
            mismatch = "_mismatch" if words[2].endswith("_mismatch") else ""
            line = f".lib {words[1]} {TYPICAL_SECTIONS[name]}{mismatch}"
            sections.add(name)
        elif words and words[0].lower() == ".temp":
            line = f".temp {temp:g}"
            changed["temp"] = True
        elif re.match(r"^\.param\s+vdd\s*=", line, re.IGNORECASE):
            line = f".param vdd={vdd:g}"
            changed["vdd"] = True
        lines.append(line)
    missing = [key for key, done in changed.items() if not done]
    if "cornerMOSlv.lib" not in sections:
        missing.append("cornerMOSlv.lib")
    if missing:
        raise FlipError(f"header has no line for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def deck_body(path=DECK):
    """The array bench without its title, models, cells and supply parameter."""
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    body = [line for line in lines
            if not line.lower().startswith((".lib", ".include"))
            and not re.match(r"^\.param\s+vdd\s*=", line, re.IGNORECASE)]
    return "\n".join(body) + "\n"


def write_deck(folder, header, netlist):
    os.makedirs(folder, exist_ok=True)
    includes = [header, netlist, os.path.expandvars(STANDARD_CELLS)] + [os.path.join(ROOT, level) for level in LEVELS]
    text = "* etaprint corner flips, one release\n"
    text += "".join(f".include {path}\n" for path in includes)
    text += deck_body().replace("$ROOT", ROOT)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def simulate(folder, deck):
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlipError(f"ngspice failed in {folder} with exit code {result.returncode}")
    measure.check_operating_point(os.path.join(folder, "run.log"))
    return array_eval.evaluate(os.path.join(folder, "array.txt"))


def main():
    try:
        folder, header_path, netlist = measure.signoff_paths("corner flips")
        with open(header_path) as handle:
            header = handle.read()
        vdd, temp = typical_corner()
        typical_path = os.path.join(folder, "typical_header.spice")
        with open(typical_path, "w") as handle:
            handle.write(typical_header(header, vdd, temp))

        corner_bits, corner_times = simulate(os.path.join(folder, "corner"),
                                             write_deck(os.path.join(folder, "corner"), header_path, netlist))
        typical_bits, _ = simulate(os.path.join(folder, "typical"),
                                   write_deck(os.path.join(folder, "typical"), typical_path, netlist))
        flips = measure.flip_fraction(corner_bits, typical_bits)
    except (OSError, FlipError, WaveformError, MeasureError) as error:
        print(f"corner flips failed: {error}", file=sys.stderr)
        return 1

    print(f"flip_fraction = {flips:.6f}")
    print(f"ones_fraction_corner = {measure.ones_fraction(corner_bits):.6f}")
    print(f"ones_fraction_typical = {measure.ones_fraction(typical_bits):.6f}")
    print(f"resolve_ps = {corner_times.max() * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
