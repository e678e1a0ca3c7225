import math
import re

import numpy as np
import pytest

from etaprint import bench_copy, bisection, cell_offset, netlist
from etaprint.netlist import OffsetError
from etaprint.waveforms import Waveforms

VDD = 1.2
RELEASE = 1e-9
TAU = 200e-12


class RecordedBench:
    """A bench whose traces are a latch regenerating from a split proportional to its drive."""

    def __init__(self, tau=TAU, fall=100e-12, rising=False, reads_zero=False):
        self.tau, self.fall, self.rising, self.reads_zero = tau, fall, rising, reads_zero

    def trace(self, values):
        drive = -values["xr0c0"]
        time = np.linspace(0.0, 6e-9, 60001)
        ramp = np.clip((time - RELEASE) / self.fall + 0.5, 0.0, 1.0)
        rst = VDD * (ramp if self.rising else 1.0 - ramp)
        split = np.where(time > RELEASE, 1e-3 * drive / 1e-4 * np.exp((time - RELEASE) / self.tau), 0.0)
        split = np.minimum(split, VDD)
        high, low = 0.5 * (VDD + split) * (time > RELEASE), 0.5 * (VDD - split) * (time > RELEASE)
        q, qb = (low, high) if self.reads_zero else (high, low)
        return Waveforms(["time", "rst", "xr0c0.q", "xr0c0.qb"], np.column_stack([time, rst, q, qb]))


def test_time_constant_and_fall_of_a_known_release():
    resolve, tau, fall = cell_offset.release_figures(RecordedBench(), 0.0, VDD)
    assert tau == pytest.approx(TAU, rel=0.01)
    assert fall == pytest.approx(80e-12, rel=0.01)
    assert resolve == pytest.approx(TAU * math.log(0.6 / 1e-2), rel=0.01)


def test_slower_latch_gives_the_larger_time_constant():
    _, fast, _ = cell_offset.release_figures(RecordedBench(tau=100e-12), 0.0, VDD)
    _, slow, _ = cell_offset.release_figures(RecordedBench(tau=300e-12), 0.0, VDD)
    assert slow == pytest.approx(3 * fast, rel=0.02)


def test_rising_reset_is_refused():
    with pytest.raises(OffsetError, match="RST fell 0 times"):
        cell_offset.release_figures(RecordedBench(rising=True), 0.0, VDD)


def test_cell_that_reads_the_wrong_side_is_refused():
    with pytest.raises(OffsetError, match="read 0"):
        cell_offset.release_figures(RecordedBench(reads_zero=True), 0.0, VDD)


def test_header_supply_is_read_and_a_missing_one_refused():
    assert bench_copy.header_supply(".temp -40\n.param vdd=1.08\n") == pytest.approx(1.08)
    with pytest.raises(OffsetError, match="sets no vdd"):
        bench_copy.header_supply(".temp 25\n")


def signoff_environment(monkeypatch, tmp_path, header_text, netlist_text):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(header_text)
    netlist.write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_missing_signoff_variables_fail(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cell_offset.main() == 1
    assert "needs SIGNOFF_DIR" in capsys.readouterr().err


def test_mismatch_header_is_refused(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, bench_copy.header("tt", seed=1), bench_copy.schematic())
    assert cell_offset.main() == 1
    assert "mismatch" in capsys.readouterr().err


def test_netlist_without_the_cell_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, bench_copy.header("tt"),
                        bench_copy.schematic(bench_copy.CELL_FILES[1:]))
    assert cell_offset.main() == 1
    assert "0 subcircuits with the ports of the unit cell" in capsys.readouterr().err


def test_bench_returns_an_inserted_offset(tmp_path):
    cell = netlist.with_series_source(bench_copy.schematic(["spice/id_cell.spice"]), "id_cell", "qb", "q", 0.005)
    offset, _, tau, _, _ = cell_offset.run(str(tmp_path), bench_copy.header("tt"),
                                           cell + bench_copy.schematic(bench_copy.CELL_FILES[1:]))
    assert offset.value * 1e3 == pytest.approx(5.0, rel=0.1)
    assert 50e-12 < tau < 1000e-12


def test_bench_prints_its_figures_on_the_schematic_cell(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cell_offset, "INSERTED", (-0.005,))
    signoff_environment(monkeypatch, tmp_path, bench_copy.header("tt"), bench_copy.schematic())
    assert cell_offset.main() == 0
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}
    assert abs(figures["systematic_mv"]) < 0.1
    assert figures["returned_minus5_mv"] == pytest.approx(-5.0, rel=0.1)
    assert figures["insert_error_pct"] < 10
    assert figures["insert_runs"] == 12 and figures["cpu_s"] > 0


# error on inserted offsets

def test_insert_error_of_known_returns():
    assert cell_offset.insert_error({0.005: 0.0052, -0.02: -0.019}) == pytest.approx(0.05)
    assert cell_offset.insert_error({0.02: 0.02}) == 0


@pytest.mark.parametrize("returned, error", [({0.005: 0.010}, 1.0), ({-0.02: 0.02}, 2.0)])
def test_doubled_or_swapped_return_is_caught(returned, error):
    assert cell_offset.insert_error(returned) == pytest.approx(error)


@pytest.mark.parametrize("returned, message", [
    ({}, "no inserted offset came back"),
    ({0.005: "5 mV"}, "not both voltages"),
    ({0.005: None}, "not both voltages"),
    ({0.005: math.nan}, "no relative error"),
    ({0.0: 0.001}, "no relative error"),
])
def test_garbled_returns_fail_clearly(returned, message):
    with pytest.raises(OffsetError, match=message):
        cell_offset.insert_error(returned)


def finder_returning(scale):
    """A stand-in for the finder that returns scale times the series source in the bench's copy."""

    def find(bench, centre, span, resolution):
        volts = float(re.search(r"(?m)^vseries \S+ \S+ dc (\S+)$", bench.copy.text().lower())[1])
        value = centre["xr0c0"] + scale * volts
        assert abs(scale * volts) < span
        return {"xr0c0": bisection.Offset(value, value)}

    return find


@pytest.mark.parametrize("scale, error", [(1, 0.0), (2, 1.0), (-1, 2.0)])
def test_returned_offsets_are_taken_from_the_systematic_one(scale, error, monkeypatch, tmp_path):
    monkeypatch.setattr(bisection, "find", finder_returning(scale))
    returned, benches = cell_offset.returned_offsets(str(tmp_path), ".param vdd=1.2\n", bench_copy.schematic(), 0.0004)
    assert list(returned) == list(cell_offset.INSERTED) and len(benches) == 4
    for inserted, found in returned.items():
        assert found == pytest.approx(scale * inserted)
    assert cell_offset.insert_error(returned) == pytest.approx(error)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["minus20", "minus5", "plus20", "plus5"]


def test_netlist_without_the_cell_cannot_take_an_inserted_offset(tmp_path):
    with pytest.raises(OffsetError, match="0 subcircuits with the ports of the unit cell"):
        cell_offset.returned_offsets(str(tmp_path), ".param vdd=1.2\n", bench_copy.schematic(bench_copy.CELL_FILES[1:]), 0.0)
