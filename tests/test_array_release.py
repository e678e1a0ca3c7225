import os

import numpy as np
import pytest

from etaprint import array_release
from etaprint.measure import COLUMNS, ROWS, MeasureError
from etaprint.waveforms import WaveformError, Waveforms

VDD = 1.2
RELEASE = 1e-9
EDGE = 20e-12
CASES = os.path.join(os.path.dirname(__file__), "cases")


def ramp(time, start, before, after):
    """A level that moves from before to after in one EDGE from start."""
    return before + (after - before) * np.clip((time - start) / EDGE, 0.0, 1.0)


def read_start(row):
    return 2e-9 + row * 1e-9


def release_table(ones, delays, precharge_lead=0.0):
    """Rows high until 0.5 ns, a release at 1 ns, then row r read from 2 + r ns for 0.5 ns.

    Each row line crosses half the supply 10 ps after its read starts, and the discharging bit line
    100 ps after its own delay from there. pre_n falls at 1.5 ns and rises and falls with each row
    line, precharge_lead earlier at the end of the read, and the precharge then restores the bit line
    over 100 ps.
    """
    time = np.arange(0.0, 11e-9, 5e-12)
    names = ["time", "rst", "vddi", "pre_n"]
    pre_n = ramp(time, 1.5e-9, VDD, 0.0)
    for row in range(ROWS):
        start = read_start(row)
        pre_n += ramp(time, start, 0.0, VDD) - ramp(time, start + 0.5e-9 - precharge_lead, 0.0, VDD)
    columns = [time, ramp(time, RELEASE - EDGE / 2, VDD, 0.0), np.full_like(time, VDD), pre_n]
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
                    restore = read_start(row) + 0.5e-9 - precharge_lead
                    fall += (VDD - fall) * np.clip((time - restore) / 100e-12, 0.0, 1.0)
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


@pytest.mark.parametrize("lead", [0.0, 0.2e-9])
def test_read_ends_at_the_earlier_of_row_line_and_precharge(lead, monkeypatch):
    bits, _ = evaluate(release_table(pattern(), np.full(ROWS, 100e-12), precharge_lead=lead), monkeypatch)
    assert np.array_equal(bits, pattern())


def test_read_window_ends_with_pre_n_when_it_falls_first(monkeypatch):
    waves = release_table(pattern(), np.full(ROWS, 100e-12), precharge_lead=0.2e-9)
    start, end = array_release.read_window(waves, 3, RELEASE, VDD)
    assert start == pytest.approx(read_start(3) + EDGE / 2, abs=1e-12)
    assert end == pytest.approx(read_start(3) + 0.3e-9 + (1 - array_release.READ_END) * EDGE, abs=1e-12)
    early = release_table(pattern(), np.full(ROWS, 100e-12))
    _, end = array_release.read_window(early, 3, RELEASE, VDD)
    assert end == pytest.approx(read_start(3) + 0.5e-9 + (1 - array_release.READ_END) * EDGE, abs=1e-12)


def test_table_without_pre_n_is_an_error(monkeypatch):
    waves = release_table(pattern(), np.full(ROWS, 100e-12))
    names = [name for name in waves.names if name != "pre_n"]
    waves = Waveforms(names, np.delete(waves.data, waves.index["pre_n"], axis=1))
    with pytest.raises(WaveformError, match="pre_n"):
        evaluate(waves, monkeypatch)


def test_fall_and_droop_of_a_known_release():
    time = np.arange(0.0, 30e-9, 5e-12)
    rst = VDD - VDD * np.clip((time - 2e-9) / 400e-12, 0.0, 1.0)
    vddi = VDD - 0.05 * np.clip((time - 2e-9) / 1e-9, 0.0, 1.0) + 0.05 * np.clip((time - 6e-9) / 1e-9, 0.0, 1.0)
    waves = Waveforms(["time", "rst", "vddi"], np.column_stack([time, rst, vddi]))
    assert array_release.fall_time(waves, "rst", VDD) == pytest.approx(320e-12, abs=1e-12)
    at_release, droop = array_release.supply_figures(waves, 2.2e-9)
    assert at_release == pytest.approx(VDD - 0.01, abs=1e-6)
    assert droop == pytest.approx(0.04, abs=1e-6)


def test_reset_that_never_falls_has_no_fall_time():
    time = np.arange(0.0, 5e-9, 5e-12)
    waves = Waveforms(["time", "rst"], np.column_stack([time, np.full_like(time, VDD)]))
    with pytest.raises(MeasureError, match="does not fall"):
        array_release.fall_time(waves, "rst", VDD)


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
