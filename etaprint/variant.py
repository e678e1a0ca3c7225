"""The whole-circuit configuration and its decks with the common-centroid array in place of the symmetric one.

Both arrays have the same ports, so the level netlist takes either by the name on its array instance. This
writes a copy of signoff/etaprint.toml, of spice/etaprint_analog.spice and of the deck benches into a build
folder with that one name changed, for runs outside CI (make read ARRAY=cc, make tradeoff).
"""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGURATION = "signoff/etaprint.toml"
LEVEL = "spice/etaprint_analog.spice"

# (symmetric, common-centroid) names
ARRAY = ("id_array", "id_array_cc")
CELL = ("id_cell", "id_cell_cc")


class VariantError(Exception):
    pass


def replace(text, pattern, new, where, count=None):
    """re.subn that fails unless the pattern is found, and found count times where that is given."""
    changed, found = re.subn(pattern, new, text, flags=re.M)
    if found == 0 or (count is not None and found != count):
        raise VariantError(f"{where}: expected {count or 'some'} of {pattern!r}, found {found}")
    return changed


def level(text):
    """The level netlist with the common-centroid array on its one array instance."""
    return replace(text, rf"^(XARRAY\b[^\n]*(?:\n\+[^\n]*)*\s){ARRAY[0]}\s*$", rf"\g<1>{ARRAY[1]}", LEVEL, count=1)


def deck(text, folder, name):
    """A deck bench that includes the copied level and the common-centroid cells."""
    text = replace(text, r"^\.include \$ROOT/spice/etaprint_analog\.spice$",
                   f".include $ROOT/{folder}/etaprint_analog.spice", name, count=1)
    # the copy lives in another folder, so paths relative to bench/ start from the project's root
    text = re.sub(r"^\.include \.\./", ".include $ROOT/", text, flags=re.M)
    text = re.sub(rf"^(\.include \S*spice/){ARRAY[0]}\.spice$", rf"\g<1>{ARRAY[1]}.spice", text, flags=re.M)
    return re.sub(rf"^(\.include \S*spice/){CELL[0]}\.spice$", rf"\g<1>{CELL[1]}.spice", text, flags=re.M)


def configuration(text, folder, decks):
    """The configuration with the common-centroid cells, the copied decks and no planted faults.

    The faults patch files of the symmetric design, which this copy does not run.
    """
    text = re.sub(r"(?ms)^# planted faults\s*$", "", text)
    text = re.sub(r"(?ms)^\[\[fault\]\].*?(?=^\[|^#|\Z)", "", text)
    for old, new in (ARRAY, CELL):
        text = replace(text, rf'"{old}"', f'"{new}"', CONFIGURATION)
        text = replace(text, rf"spice/{old}\.spice", f"spice/{new}.spice", CONFIGURATION)
        text = text.replace(f"build/gds/{old}.gds", f"build/gds/{new}.gds")
    for bench in decks:
        text = replace(text, rf'^deck = "bench/{bench}\.sp"$', f'deck = "{folder}/{bench}.sp"', CONFIGURATION,
                       count=1)
    return text


def deck_benches(text):
    return re.findall(r'(?m)^deck = "bench/(\w+)\.sp"$', text)


def write(folder):
    """Write the copies into folder, a path below the project's root; return the configuration's path."""
    if os.path.isabs(folder) or folder.startswith(".."):
        raise VariantError(f"{folder} must be a relative path inside the project")
    target = os.path.join(ROOT, folder)
    os.makedirs(target, exist_ok=True)
    with open(os.path.join(ROOT, CONFIGURATION)) as handle:
        config_text = handle.read()
    with open(os.path.join(ROOT, LEVEL)) as handle:
        outputs = {"etaprint_analog.spice": level(handle.read())}

    # only the decks of the whole circuit name the array
    decks = []
    for bench in deck_benches(config_text):
        with open(os.path.join(ROOT, "bench", f"{bench}.sp")) as handle:
            text = handle.read()
        if f"$ROOT/{LEVEL}" in text:
            outputs[f"{bench}.sp"] = deck(text, folder, bench)
            decks.append(bench)
    if not decks:
        raise VariantError(f"no deck bench of {CONFIGURATION} includes {LEVEL}")
    outputs["etaprint.toml"] = configuration(config_text, folder, decks)
    for name, text in outputs.items():
        with open(os.path.join(target, name), "w") as handle:
            handle.write(text)
    return os.path.join(folder, "etaprint.toml")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the whole circuit with the common-centroid array, for runs outside CI")
    parser.add_argument("folder", nargs="?", default="build/variant_cc")
    args = parser.parse_args(argv)
    try:
        print(write(args.folder))
    except (OSError, VariantError) as error:
        print(f"variant failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
