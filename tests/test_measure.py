import numpy as np
import pytest

from etaprint import measure
from etaprint.measure import MeasureError


def ramp(level_from, level_to, steps=101):
    time = np.linspace(0.0, 1e-9, steps)
    return time, np.linspace(level_from, level_to, steps)


def test_crossing_of_a_ramp_lands_at_its_middle():
    time, signal = ramp(0.0, 1.2)
    assert measure.crossings(time, signal, 0.6, rising=True) == pytest.approx([0.5e-9])
    assert measure.crossings(time, signal, 0.3, rising=True) == pytest.approx([0.25e-9])
    assert measure.crossings(time, signal, 0.6, rising=False).size == 0


def test_falling_crossing_is_not_taken_for_a_rising_one():
    time, signal = ramp(1.2, 0.0)
    assert measure.crossings(time, signal, 0.6, rising=False) == pytest.approx([0.5e-9])
    assert measure.crossings(time, signal, 0.6, rising=True).size == 0


def test_ones_fraction_counts_ones_not_zeros():
    bits = np.zeros((8, 16), dtype=bool)
    bits[:2, :] = True
    assert measure.ones_fraction(bits) == pytest.approx(0.25)
    assert measure.ones_fraction(~bits) == pytest.approx(0.75)


def test_latch_bit_follows_q_against_qb():
    assert measure.latch_bit(1.1, 0.05)
    assert not measure.latch_bit(0.05, 1.1)


def test_flip_fraction_of_known_pattern():
    reference = np.zeros((8, 16), dtype=bool)
    bits = reference.copy()
    bits[0, :4] = True
    bits[7, 15] = True
    assert measure.flip_fraction(bits, reference) == pytest.approx(5 / 128)
    assert measure.flip_fraction(reference, bits) == pytest.approx(5 / 128)


def test_flip_fraction_refuses_mismatched_shapes():
    with pytest.raises(MeasureError):
        measure.flip_fraction(np.zeros((8, 16)), np.zeros((8, 15)))
    with pytest.raises(MeasureError):
        measure.ones_fraction([])


def test_resolve_time_measured_from_release():
    time = np.linspace(0.0, 2e-9, 2001)
    release = 0.5e-9
    # Q splits from QB linearly from the release at 1 V/ns, so it passes 0.6 V 600 ps later
    q = np.clip((time - release) * 1e9, 0.0, 1.2)
    qb = np.zeros_like(time)
    assert measure.resolve_time(time, q, qb, release, 0.6) == pytest.approx(600e-12, abs=2e-12)
    assert measure.resolve_time(time, qb, q, release, 0.6) == pytest.approx(600e-12, abs=2e-12)


def test_unresolved_latch_is_an_error():
    time = np.linspace(0.0, 2e-9, 201)
    with pytest.raises(MeasureError):
        measure.resolve_time(time, np.full_like(time, 0.3), np.full_like(time, 0.3), 0.5e-9, 0.6)


def test_read_errors_counts_differing_bits_and_cleared_masks():
    words = np.zeros((8, 16), dtype=bool)
    words[3, 5] = True
    masks = np.ones((8, 16), dtype=bool)
    states = np.repeat(words[np.newaxis], 7, axis=0)
    assert measure.read_errors(states, words, masks) == 0

    states[4, 3, 5] = False
    assert measure.read_errors(states, words, masks) == 1

    masks[3, 5] = False
    masks[0, 0] = False
    assert measure.read_errors(states, words, masks) == 3


def test_read_errors_refuses_wrong_shapes():
    with pytest.raises(MeasureError):
        measure.read_errors(np.zeros((7, 8, 15)), np.zeros((8, 16)), np.ones((8, 16)))


def test_value_outside_the_table_is_an_error():
    time, signal = ramp(0.0, 1.2)
    assert measure.value_at(time, signal, 0.5e-9) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        measure.value_at(time, signal, 2e-9)


def test_operating_point_log_passes_a_solved_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: etaprint\nDoing analysis at TEMP = 25.000000\nNo. of Data Rows : 812\n")
    measure.check_operating_point(str(log))


def test_operating_point_log_refuses_a_transient_op(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(MeasureError, match="not solved"):
        measure.check_operating_point(str(log))


def test_operating_point_log_missing_or_empty_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.check_operating_point(str(tmp_path / "absent.log"))
    empty = tmp_path / "empty.log"
    empty.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.check_operating_point(str(empty))


def test_signoff_texts_reads_the_header_and_netlist(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text(".subckt a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert measure.signoff_texts("x") == (str(tmp_path), ".param vdd=1.2\n", ".subckt a\n.ends\n")


def test_signoff_paths_name_the_missing_variable(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "here")
    monkeypatch.setenv("SIGNOFF_HEADER", "header")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(measure.MeasureError, match="bench x needs SIGNOFF_NETLIST from signoff"):
        measure.signoff_paths("bench x")
