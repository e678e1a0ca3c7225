import os

import numpy as np
import pytest

from etaprint import bench_copy, corner_flips, model, ngspice_session
from etaprint.netlist import Netlist, OffsetError

ROOT = bench_copy.ROOT
CASES = os.path.join(os.path.dirname(__file__), "cases")
MODEL_CELLS = ["spice/id_cell.spice", "spice/reset_driver.spice", "spice/row_driver.spice", "spice/column_buffer.spice",
               "spice/power_header.spice", "spice/power_control.spice", "spice/output_clamp.spice",
               "spice/controller_load.spice", "spice/id_array.spice"]


def inlined(path):
    """A deck with every include of a project or test file written out in its place."""
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines()[1:]:
            words = line.split()
            if words and words[0].lower() == ".include" and not words[1].startswith(os.environ["PDK_ROOT"]):
                lines.append(inlined_file(words[1].replace("$ROOT", ROOT)))
            else:
                lines.append(line)
    return "\n".join(lines) + "\n"


def inlined_file(path):
    with open(path) as handle:
        return handle.read()


def array_eval_deck(tmp_path, netlist_text):
    """array_eval's deck as corner_flips writes it for signoff's header and netlist."""
    header = tmp_path / "header.spice"
    header.write_text(bench_copy.header("tt", seed=3))
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(netlist_text)
    return corner_flips.write_deck(str(tmp_path / "eval"), str(header), str(netlist))


def finder_copy(tmp_path, netlist_text, deck=bench_copy.ARRAY_DECK):
    bench = ngspice_session.release_bench(str(tmp_path / "finder"), bench_copy.header("tt", seed=3), netlist_text,
                                          deck=deck)
    return bench, (tmp_path / "finder" / "copy.spice").read_text()


def edited_deck(tmp_path, edit):
    """array_eval's deck in a test folder, its includes through $ROOT, with edit applied to its lines."""
    with open(bench_copy.ARRAY_DECK) as handle:
        lines = handle.read().replace("../spice/", "$ROOT/spice/").splitlines()
    path = tmp_path / "edited.sp"
    path.write_text("\n".join(edit(lines)) + "\n")
    return str(path)


# one die a seed

def test_finder_copy_holds_array_evals_devices_in_its_order(tmp_path):
    netlist = bench_copy.schematic(MODEL_CELLS)
    bench, copy = finder_copy(tmp_path, netlist)
    reference = bench_copy.device_order(inlined(array_eval_deck(tmp_path, netlist)))
    order = bench_copy.device_order(copy)
    assert order == reference
    assert len(order) > 180 * 10
    assert order[0][0].startswith("xip.") and order[-1] == ("xhost_busy", "sg13g2_buf_1")
    assert len(bench.cells) == 128 and copy.lower().count("vtest qb_test qb") == 1


def test_extracted_array_of_signoffs_netlist_stands_in_for_the_deck_copy(tmp_path):
    given = bench_copy.schematic(MODEL_CELLS[:-1]) + inlined_file(os.path.join(CASES, "offset_flat_array.spice"))
    circuit = bench_copy.deck_circuit(given)
    assert circuit.netlist.lower().count(".subckt id_array ") == 1
    assert "xr0c0_q" in Netlist(circuit.netlist).subcircuits["id_array"].nets()
    assert "etaprint_analog" in Netlist(circuit.netlist).subcircuits


def test_copy_follows_an_element_added_to_the_deck(tmp_path):
    def add(lines):
        at = next(i for i, line in enumerate(lines) if line.startswith("XHOST_id_word0 "))
        return lines[:at] + ["XEXTRA extra_out clk vdd 0 sg13g2_buf_1"] + lines[at:]

    _, copy = finder_copy(tmp_path, "", deck=edited_deck(tmp_path, add))
    names = [path for path, _ in bench_copy.device_order(copy)]
    assert names.index("xextra") == names.index("xhost_id_word0") - 1
    assert names.index("xextra") > max(i for i, name in enumerate(names) if name.startswith("xip."))


def test_device_order_tells_two_swapped_lines_apart(tmp_path):
    def swap(lines):
        first = next(i for i, line in enumerate(lines) if line.startswith("XHOST_id_word0 "))
        lines[first], lines[first + 1] = lines[first + 1], lines[first]
        return lines

    _, plain = finder_copy(tmp_path, "", deck=edited_deck(tmp_path, lambda lines: lines))
    _, swapped = finder_copy(tmp_path, "", deck=edited_deck(tmp_path, swap))
    assert sorted(bench_copy.device_order(plain)) == sorted(bench_copy.device_order(swapped))
    assert bench_copy.device_order(plain) != bench_copy.device_order(swapped)


def test_copy_takes_the_decks_stimulus_and_transient():
    circuit = bench_copy.deck_circuit("")
    assert circuit.step == pytest.approx(20e-12) and circuit.end == pytest.approx(45e-9)
    assert circuit.max_step == pytest.approx(1e-9)
    top = circuit.top.lower()
    assert ".ic v(xip.hdr_gate)=0 v(xip.vddi)={vdd}" in top and "vcell_rst cell_rst_src 0 pwl(" in top
    assert ".control" not in top and "wrdata" not in top and ".param vdd" not in top
    assert circuit.includes == [os.path.expandvars(bench_copy.STANDARD_CELLS)]


def test_deck_without_a_transient_fails(tmp_path):
    deck = edited_deck(tmp_path, lambda lines: [line for line in lines if not line.startswith("tran ")])
    with pytest.raises(OffsetError, match="no tran"):
        bench_copy.deck_circuit("", deck)


def test_deck_with_a_missing_include_fails(tmp_path):
    deck = edited_deck(tmp_path, lambda lines: lines[:2] + [".include $ROOT/spice/no_such_cell.spice"] + lines[2:])
    with pytest.raises(OffsetError, match="no_such_cell"):
        bench_copy.deck_circuit("", deck)


@pytest.mark.parametrize("text, value", [("20p", 20e-12), ("45n", 45e-9), ("0", 0.0), ("1e-9", 1e-9),
                                         ("2meg", 2e6), ("1.5us", 1.5e-6)])
def test_spice_numbers(text, value):
    assert bench_copy.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(OffsetError):
        bench_copy.spice_number("n45")


# netlists

def test_kit_cell_repeated_with_the_same_text_is_kept_once():
    cell = ".subckt buf X A VDD VSS\nXN0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends buf\n"
    netlist = Netlist(cell + cell)
    assert list(netlist.subcircuits) == ["buf"] and netlist.text().count(".subckt") == 1


def test_subcircuit_defined_twice_differently_fails():
    cell = ".subckt buf X A VDD VSS\nXN0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends buf\n"
    with pytest.raises(OffsetError, match="defined twice"):
        Netlist(cell + cell.replace("w=1u", "w=2u"))


# the model's bits of array_eval

def test_array_bits_keep_rows_and_columns_apart(monkeypatch, tmp_path):
    bits = np.zeros((8, 16), dtype=bool)
    bits[1, 2] = True
    monkeypatch.setattr(corner_flips, "write_deck", lambda folder, header, netlist: "run.sp")
    monkeypatch.setattr(corner_flips, "simulate", lambda folder, deck: (bits, np.zeros((8, 16))))
    found = model.array_bits(str(tmp_path), "header", "netlist")
    assert len(found) == 128 and found["xr1c2"] and not found["xr2c1"] and sum(found.values()) == 1
