import os

import numpy as np
import pytest

from etaprint import array_release
from etaprint.measure import COLUMNS, ROWS, MeasureError
from etaprint.waveforms import Waveforms

VDD = 1.2
RELEASE = 1e-9
EDGE = 20e-12
CASES = os.path.join(os.path.dirname(__file__), "cases")


def ramp(time, start, before, after):
    """A level that moves from before to after in one EDGE from start."""
    return before + (after - before) * np.clip((time - start) / EDGE, 0.0, 1.0)


def read_start(row):
    return 2e-9 + row * 1e-9


def release_table(ones, delays):
    """Rows high until 0.5 ns, a release at 1 ns, then row r read from 2 + r ns for 0.5 ns.

    Each row line crosses half the supply 10 ps after its read starts, and the discharging bit line
    100 ps after its own delay from there.
    """
    time = np.arange(0.0, 11e-9, 5e-12)
    names = ["time", "rst", "vddi"]
    columns = [time, ramp(time, RELEASE - EDGE / 2, VDD, 0.0), np.full_like(time, VDD)]
    for row in range(ROWS):
        start = read_start(row)
        line = ramp(time, 0.5e-9, VDD, 0.0) + ramp(time, start, 0.0, VDD) - ramp(time, start + 0.5e-9, 0.0, VDD)
        names.append(f"rwl{row}")
        columns.append(line)
    for name, discharged in (("bl", ones), ("blb", ~ones)):
        for column in range(COLUMNS):
            line = np.full_like(time, VDD)
            for row in range(ROWS):
                if discharged[row, column]:
                    start = read_start(row) + EDGE / 2 + delays[row] - 100e-12
                    fall = VDD - VDD * np.clip((time - start) / 200e-12, 0.0, 1.0)
                    inside = (time >= read_start(row)) & (time < read_start(row) + 0.7e-9)
                    line[inside] = fall[inside]
            names.append(f"{name}{column}")
            columns.append(line)
    return Waveforms(names, np.column_stack(columns))


def evaluate(waves, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr(array_release, "read", lambda path: waves)
    return array_release.evaluate("unused")


def pattern():
    ones = np.zeros((ROWS, COLUMNS), dtype=bool)
    ones[:5, :8] = True
    ones[7, 15] = True
    return ones


def test_known_die(monkeypatch):
    delays = np.full(ROWS, 100e-12)
    delays[6] = 300e-12
    bits, times = evaluate(release_table(pattern(), delays), monkeypatch)
    assert np.array_equal(bits, pattern())
    assert bits.mean() == pytest.approx(41 / 128)
    assert times.max() == pytest.approx(300e-12, abs=2e-12)
    assert times.min() == pytest.approx(100e-12, abs=2e-12)


def test_swapped_lines_give_the_complement(monkeypatch):
    bits, _ = evaluate(release_table(~pattern(), np.full(ROWS, 100e-12)), monkeypatch)
    assert bits.mean() == pytest.approx(87 / 128)


def test_slowest_read_is_found_in_either_order(monkeypatch):
    early = np.full(ROWS, 100e-12)
    early[0] = 250e-12
    late = early[::-1].copy()
    _, first = evaluate(release_table(pattern(), early), monkeypatch)
    _, last = evaluate(release_table(pattern(), late), monkeypatch)
    assert first.max() == pytest.approx(last.max())
    assert first.max() == pytest.approx(250e-12, abs=2e-12)


def test_lines_that_do_not_split_are_an_error(monkeypatch):
    waves = release_table(pattern(), np.full(ROWS, 100e-12))
    stuck = waves.time >= read_start(5) - 0.2e-9
    waves.data[stuck, waves.index["bl3"]] = 0.0
    with pytest.raises(MeasureError, match="row 5 column 3.*do not split"):
        evaluate(waves, monkeypatch)


def test_missing_read_pulse_is_an_error(monkeypatch):
    waves = release_table(pattern(), np.full(ROWS, 100e-12))
    waves.data[:, waves.index["rwl4"]] = ramp(waves.time, 0.5e-9, VDD, 0.0)
    with pytest.raises(MeasureError, match="row line 4 has 0 rises"):
        evaluate(waves, monkeypatch)


@pytest.mark.parametrize("folder, message", [
    ("array_release_transient_op", "operating point was not solved"),
    ("array_release_no_table", "cannot read"),
    ("array_release_garbled", "not a number"),
])
def test_bad_run_fails_with_its_reason(folder, message, capsys):
    assert array_release.main([os.path.join(CASES, folder)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "ones_fraction" not in captured.out
