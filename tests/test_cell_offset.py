import math
import re

import numpy as np
import pytest

from etaprint import cell_offset, offset_finder
from etaprint.offset_finder import OffsetError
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
    assert offset_finder.header_supply(".temp -40\n.param vdd=1.08\n") == pytest.approx(1.08)
    with pytest.raises(OffsetError, match="sets no vdd"):
        offset_finder.header_supply(".temp 25\n")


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
    signoff_environment(monkeypatch, tmp_path, offset_finder.header("tt", seed=1), offset_finder.schematic())
    assert cell_offset.main() == 1
    assert "mismatch" in capsys.readouterr().err


def test_netlist_without_the_cell_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, offset_finder.header("tt"),
                        offset_finder.schematic(offset_finder.CELL_FILES[1:]))
    assert cell_offset.main() == 1
    assert "no subcircuit holds nodes Q and QB" in capsys.readouterr().err


def test_bench_returns_an_inserted_offset(monkeypatch, tmp_path, capsys):
    cell = offset_finder.with_series_source(offset_finder.schematic(["spice/id_cell.spice"]), "id_cell", "qb", "q", 0.005)
    signoff_environment(monkeypatch, tmp_path, offset_finder.header("tt"),
                        cell + offset_finder.schematic(offset_finder.CELL_FILES[1:]))
    assert cell_offset.main() == 0
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(figures["systematic_mv"]) == pytest.approx(5.0, rel=0.1)
    assert 50 < float(figures["tau_ps"]) < 1000
