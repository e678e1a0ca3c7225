import os

import numpy as np
import pytest

from etaprint import array_flips
from etaprint.corner_flips import FlipError
from etaprint.measure import COLUMNS, ROWS, MeasureError
from etaprint.waveforms import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")
HEADER = os.path.join(CASES, "header_slow_cold.spice")


def test_deck_inlines_the_shared_body_after_the_array(tmp_path):
    text = array_flips.write_deck(tmp_path, "/runs/header.spice", "/runs/netlist.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /runs/header.spice", ".include /runs/netlist.spice"]
    assert "sg13g2_stdcell.spice" in lines[3]
    assert lines[4].startswith("XARRAY rst") and lines[4].endswith(" id_array")
    assert f".include {array_flips.ROOT}/spice/reset_driver.spice" in lines
    assert "$ROOT" not in text and ".param vdd" not in text
    assert lines.index("XHEADER hdr_gate vdd vddi 0 power_header") > 4
    assert "tran 20p" in text and lines[-1] == ".end"


def test_common_centroid_deck_places_its_own_array(tmp_path):
    deck = os.path.join(array_flips.ROOT, "bench", "array_release_cc.sp")
    text = array_flips.write_deck(tmp_path, "header", "netlist", deck)
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("XARRAY")] == ["id_array_cc"]


def test_deck_without_an_array_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/bench/array_release_body.sp\n.end\n")
    with pytest.raises(FlipError, match="0 XARRAY lines"):
        array_flips.write_deck(tmp_path, "header", "netlist", deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FlipError, match="cannot read"):
        array_flips.write_deck(tmp_path, "header", "netlist", tmp_path / "missing.sp")


def signoff_run(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", HEADER)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def bits_with(flipped):
    bits = np.zeros((ROWS, COLUMNS), dtype=bool)
    bits[:4] = True
    changed = bits.copy()
    changed.flat[:flipped] = ~changed.flat[:flipped]
    return bits, changed


@pytest.mark.parametrize("corner_first", [True, False])
def test_known_flips_are_counted_in_either_order(corner_first, monkeypatch, tmp_path, capsys):
    signoff_run(monkeypatch, tmp_path)
    reference, changed = bits_with(16)
    results = {"corner": changed, "typical": reference} if corner_first else {"corner": reference, "typical": changed}
    times = {"corner": np.full((ROWS, COLUMNS), 200e-12), "typical": np.full((ROWS, COLUMNS), 150e-12)}
    times["corner"][2, 3] = 350e-12

    supplies = {}

    def simulate(folder, deck, vdd):
        name = os.path.basename(folder)
        supplies[name] = vdd
        return results[name], times[name]

    monkeypatch.setattr(array_flips, "simulate", simulate)
    assert array_flips.main([]) == 0
    out = capsys.readouterr().out
    assert "flip_fraction = 0.125000" in out
    assert "read_ps = 350.00" in out
    assert supplies == {"corner": 1.08, "typical": 1.2}


@pytest.mark.parametrize("failing", ["corner", "typical"])
def test_either_failed_run_fails_the_bench(failing, monkeypatch, tmp_path, capsys):
    signoff_run(monkeypatch, tmp_path)
    bits, _ = bits_with(0)

    def simulate(folder, deck, vdd):
        if os.path.basename(folder) == failing:
            raise MeasureError("the operating point was not solved")
        return bits, np.full((ROWS, COLUMNS), 200e-12)

    monkeypatch.setattr(array_flips, "simulate", simulate)
    assert array_flips.main([]) == 1
    captured = capsys.readouterr()
    assert "operating point" in captured.err
    assert "flip_fraction" not in captured.out


def test_run_without_a_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(array_flips.ngspice_session, "run_ngspice", lambda folder, name, deck: "")
    with open(tmp_path / "run.log", "w") as handle:
        handle.write("Initial Transient Solution\n")
    with pytest.raises(WaveformError, match="cannot read"):
        array_flips.simulate(str(tmp_path), "deck", 1.2)


def test_run_with_a_garbled_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(array_flips.ngspice_session, "run_ngspice", lambda folder, name, deck: "")
    folder = os.path.join(CASES, "array_release_garbled")
    with pytest.raises(WaveformError, match="not a number"):
        array_flips.simulate(folder, "deck", 1.2)


def test_failed_ngspice_run_is_a_flip_error(monkeypatch, tmp_path):
    def failing(folder, name, deck):
        raise array_flips.OffsetError("ngspice in run.log: Timestep too small")

    monkeypatch.setattr(array_flips.ngspice_session, "run_ngspice", failing)
    with pytest.raises(FlipError, match="Timestep too small"):
        array_flips.simulate(str(tmp_path), "deck", 1.2)


def test_missing_signoff_variables_fail(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert array_flips.main([]) == 1
    assert "SIGNOFF" in capsys.readouterr().err
