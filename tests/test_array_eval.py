import numpy as np
import pytest

from etaprint import array_eval
from etaprint.measure import COLUMNS, ROWS, MeasureError
from etaprint.waveforms import Waveforms

VDD = 1.2
RELEASE = 1e-9


def array_table(ones, delays):
    """A release at 1 ns; each cell's winning node rises at 1 V/ns after its own delay."""
    time = np.linspace(0.0, 5e-9, 5001)
    names = ["time", "xip.rst", "xip.vddi"]
    columns = [time, np.where(time < RELEASE, VDD, 0.0), np.full_like(time, VDD)]
    for row in range(ROWS):
        high = np.clip((time - RELEASE - delays[row]) * 1e9, 0.0, VDD)
        low = np.zeros_like(time)
        for node in ("q", "qb"):
            for column in range(COLUMNS):
                wins = ones[row, column] == (node == "q")
                names.append(f"xip.xarray.xr{row}c{column}_{node}")
                columns.append(high if wins else low)
    return Waveforms(names, np.column_stack(columns))


def evaluate(waves, monkeypatch):
    monkeypatch.setattr(array_eval, "read", lambda path: waves)
    return array_eval.evaluate("unused")


def test_known_die(monkeypatch):
    ones = np.zeros((ROWS, COLUMNS), dtype=bool)
    ones[:5, :8] = True
    delays = np.full(ROWS, 100e-12)
    delays[6] = 400e-12
    bits, times = evaluate(array_table(ones, delays), monkeypatch)
    assert bits.mean() == pytest.approx(40 / 128)
    # the slowest cell passes vdd/2 at 0.6 ns after its own 400 ps delay
    assert times.max() == pytest.approx(1.0e-9, abs=5e-12)
    assert times.min() == pytest.approx(0.7e-9, abs=5e-12)


def test_swapped_nodes_give_the_complement(monkeypatch):
    ones = np.zeros((ROWS, COLUMNS), dtype=bool)
    ones[:5, :8] = True
    bits, _ = evaluate(array_table(~ones, np.full(ROWS, 100e-12)), monkeypatch)
    assert bits.mean() == pytest.approx(88 / 128)


def test_slowest_cell_is_found_in_either_order(monkeypatch):
    ones = np.ones((ROWS, COLUMNS), dtype=bool)
    early = np.full(ROWS, 100e-12)
    early[0] = 300e-12
    late = early[::-1].copy()
    _, first = evaluate(array_table(ones, early), monkeypatch)
    _, last = evaluate(array_table(ones, late), monkeypatch)
    assert first.max() == pytest.approx(last.max())
    assert first.max() == pytest.approx(0.9e-9, abs=5e-12)


def test_missing_release_is_an_error(monkeypatch):
    waves = array_table(np.ones((ROWS, COLUMNS), dtype=bool), np.full(ROWS, 100e-12))
    waves.data[:, waves.index["xip.rst"]] = 0.0
    with pytest.raises(MeasureError, match="reset fell 0 times"):
        evaluate(waves, monkeypatch)


def test_lowest_node_finds_the_kick_in_either_order():
    ones = np.zeros((ROWS, COLUMNS), dtype=bool)
    waves = array_table(ones, np.full(ROWS, 100e-12))
    first = waves.index["xip.xarray.xr0c0_q"]
    last = waves.index["xip.xarray.xr7c15_qb"]
    waves.data[10, first] = -0.30
    waves.data[20, last] = -0.12
    assert array_eval.lowest_node(waves) == pytest.approx(-0.30)
    waves.data[10, first] = -0.12
    waves.data[20, last] = -0.30
    assert array_eval.lowest_node(waves) == pytest.approx(-0.30)
