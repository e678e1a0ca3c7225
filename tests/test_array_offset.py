import math
import os

import pytest

from etaprint import array_offset
from etaprint.measure import COLUMNS, ROWS
from etaprint.bisection import Offset
from etaprint.netlist import OffsetError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def flat(value=0.1e-3):
    return {f"xr{row}c{column}": value for row in range(ROWS) for column in range(COLUMNS)}


def test_inner_and_edge_cells_are_told_apart():
    offsets = flat()
    offsets["xr3c7"] = -0.6e-3
    offsets["xr0c9"] = 0.9e-3
    found = array_offset.figures(offsets)
    assert found["core"] == pytest.approx(0.6e-3)
    assert found["edge"] == pytest.approx(0.9e-3)
    assert found["beyond"] == 0


@pytest.mark.parametrize("first, second", [("xr2c4", "xr5c11"), ("xr5c11", "xr2c4")])
def test_largest_magnitude_wins_in_either_place(first, second):
    offsets = flat()
    offsets[first] = 0.3e-3
    offsets[second] = -0.7e-3
    assert array_offset.figures(offsets)["core"] == pytest.approx(0.7e-3)


def test_column_means_keep_their_sign_and_column():
    offsets = flat(0.0)
    for row in range(ROWS):
        offsets[f"xr{row}c2"] = 0.4e-3
        offsets[f"xr{row}c13"] = -0.2e-3 if row % 2 else -0.6e-3
    means = array_offset.figures(offsets)["means"]
    assert means[2] == pytest.approx(0.4e-3)
    assert means[13] == pytest.approx(-0.4e-3)
    assert [mean for column, mean in enumerate(means) if column not in (2, 13)] == [0.0] * (COLUMNS - 2)


@pytest.mark.parametrize("far", [math.inf, -math.inf])
def test_cell_beyond_the_bracket_counts_at_its_edge(far):
    offsets = flat()
    offsets["xr4c4"] = far
    found = array_offset.figures(offsets, span=2e-3)
    assert found["beyond"] == 1
    assert found["core"] == pytest.approx(2e-3)
    assert found["core"] > 1e-3
    assert found["means"][4] == pytest.approx((7 * 0.1e-3 + math.copysign(2e-3, far)) / ROWS)


def test_missing_cell_fails():
    offsets = flat()
    del offsets["xr7c15"]
    with pytest.raises(OffsetError, match="127 core cells"):
        array_offset.figures(offsets)


def test_cell_outside_the_core_fails():
    offsets = flat()
    offsets["xr8c0"] = 0.0
    with pytest.raises(OffsetError, match="outside"):
        array_offset.figures(offsets)


def test_table_round_trip_keeps_a_cell_beyond_the_bracket(tmp_path):
    class Cell:
        def __init__(self, key):
            self.key, self.row, self.column = key, int(key[2:key.index("c")]), int(key[key.index("c") + 1:])

    class Bench:
        cells = [Cell(key) for key in flat()]

    found = {key: Offset(0.0, 0.25e-3) for key in flat()}
    found["xr1c1"] = Offset(1.75e-3, math.inf)
    table = tmp_path / "offsets.txt"
    array_offset.bisection.write_offsets(table, Bench, found)
    figures = array_offset.report(table)
    assert figures["beyond"] == 1
    assert figures["core"] == pytest.approx(array_offset.SPAN)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OffsetError, match="cannot read"):
        array_offset.report(tmp_path / "offsets.txt")


def test_garbled_table_fails():
    with pytest.raises(OffsetError, match="line 3"):
        array_offset.report(os.path.join(CASES, "offset_table_garbled.txt"))


def test_release_deck_gives_the_array_line_and_a_body_without_control():
    top, body = array_offset.release_deck(array_offset.DECK)
    stimulus = array_offset.circuit_only(body)
    assert top.split()[0] == "XARRAY" and top.split()[-1] == "id_array"
    assert f".include {array_offset.ROOT}/spice/row_driver.spice" in stimulus
    assert "$ROOT" not in body
    assert "XRESET cell_rst rst vddi 0 reset_driver" in stimulus
    assert "XHEADER hdr_gate vdd vddi 0 power_header" in stimulus
    assert ".control" not in stimulus and "wrdata" not in stimulus and "tran " not in stimulus
    assert array_offset.release_time(stimulus) == pytest.approx(26e-9)


def test_common_centroid_deck_places_its_own_array():
    top, _ = array_offset.release_deck(os.path.join(array_offset.ROOT, "bench", "array_release_cc.sp"))
    assert top.split()[-1] == "id_array_cc"


@pytest.mark.parametrize("line, message", [
    ("VCELL_RST a 0 dc 1.2", "not a pwl"),
    ("VCELL_RST a 0 pwl(0 1.2 5n 1.2)", "never changes"),
    ("VCELL_RST a 0 pwl(0 1.2 5x 1.2 6n 0)", "not a time"),
    ("VOTHER a 0 pwl(0 1.2 5n 1.2 6n 0)", "0 VCELL_RST"),
])
def test_release_time_of_a_bad_source_fails(line, message):
    with pytest.raises(OffsetError, match=message):
        array_offset.release_time(line + "\n")


def test_release_time_of_a_known_source():
    assert array_offset.release_time("VCELL_RST a 0 pwl(0 {vdd} 12.5n {vdd}\n+ 12.6n 0)\n") == pytest.approx(12.5e-9)


def test_deck_without_its_body_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nXARRAY a b id_array\n.include $ROOT/bench/missing_body.sp\n.end\n")
    with pytest.raises(OffsetError, match="cannot read the release body"):
        array_offset.release_deck(deck)


def test_deck_without_an_array_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/bench/array_release_body.sp\n.end\n")
    with pytest.raises(OffsetError, match="0 XARRAY lines"):
        array_offset.release_deck(deck)


def test_unclosed_control_fails():
    with pytest.raises(OffsetError, match="without .endc"):
        array_offset.circuit_only("V1 a 0 1\n.control\ntran 1n 2n\n")


def test_missing_signoff_variables_fail(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert array_offset.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_mismatch_header_is_refused(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".lib /models/cornerMOSlv.lib mos_tt_mismatch\n.param vdd=1.2\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert array_offset.main([]) == 1
    captured = capsys.readouterr()
    assert "mismatch" in captured.err
    assert "core_systematic_mv" not in captured.out


def test_bisection_in_the_bracket_finds_known_offsets_and_marks_a_far_cell(tmp_path):
    truth = flat(0.4e-3)
    truth["xr3c3"] = -0.9e-3
    truth["xr6c8"] = -5e-3
    calls = []

    def decide(values):
        calls.append(values)
        return {key: values[key] < truth[key] for key in values}

    found = array_offset.bisect_cells(decide, list(truth))
    assert len(calls) == 7
    assert found["xr0c0"].value == pytest.approx(0.4e-3, abs=0.032e-3)
    assert found["xr3c3"].value == pytest.approx(-0.9e-3, abs=0.032e-3)
    assert found["xr6c8"].low == -math.inf
    figures = array_offset.figures({key: offset.value for key, offset in found.items()})
    assert figures["beyond"] == 1
    assert figures["core"] == pytest.approx(array_offset.SPAN)
