import numpy as np
import pytest

from etaprint import measure, startup
from etaprint.measure import COLUMNS, EVALUATIONS_PER_START, ROWS, MeasureError
from etaprint.waveforms import Waveforms

VDD = 1.2
PERIOD = 50e-9
EVALUATION_START = 100e-9
EVALUATION = 10 * PERIOD
STREAM_START = EVALUATION_START + EVALUATIONS_PER_START * EVALUATION + PERIOD


def pattern():
    rng = np.random.default_rng(7)
    return rng.random((ROWS, COLUMNS)) < 0.5


def start_table(states, words=None, masks=None, rows=None):
    """A start-up as the host sees it; states is evaluations x rows x columns of latch bits."""
    words = states[0] if words is None else words
    masks = np.ones((ROWS, COLUMNS), dtype=bool) if masks is None else masks
    rows = list(range(ROWS)) if rows is None else rows
    time = np.arange(0.0, STREAM_START + 12 * PERIOD, 1e-9)
    phase = np.mod(time, PERIOD)
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)

    # the cells are held in reset except while they resolve and are read
    cell_rst = np.full_like(time, VDD)
    for k in range(EVALUATIONS_PER_START):
        start = EVALUATION_START + k * EVALUATION + 1e-9
        cell_rst[(time >= start + PERIOD) & (time < start + EVALUATION)] = 0.0

    # a word is driven from one clock edge to the next, 2 ns late
    slot = np.floor((time - STREAM_START - 2e-9) / PERIOD).astype(int)
    streaming = (slot >= 0) & (slot < ROWS)
    names = ["time", "clk", "ctl_cell_rst", "id_valid"]
    columns = [time, clk, cell_rst, np.where(streaming, VDD, 0.0)]
    for i in range(3):
        names.append(f"id_row{i}")
        columns.append(np.array([VDD * ((rows[s] >> i) & 1) if 0 <= s < ROWS else 0.0 for s in slot]))
    for prefix, table in (("id_word", words), ("id_mask", masks)):
        for column in range(COLUMNS):
            names.append(f"{prefix}{column}")
            columns.append(np.array([VDD * table[s, column] if 0 <= s < ROWS else 0.0 for s in slot]))

    # latch k holds from its release until the next evaluation's reset
    ends = [EVALUATION_START + (k + 1) * EVALUATION for k in range(EVALUATIONS_PER_START - 1)] + [time[-1] + 1]
    which = np.searchsorted(np.array(ends), time, side="right").clip(0, EVALUATIONS_PER_START - 1)
    for row in range(ROWS):
        for column in range(COLUMNS):
            bit = states[which, row, column]
            names += [f"xip.xarray.xr{row}c{column}_q", f"xip.xarray.xr{row}c{column}_qb"]
            columns += [np.where(bit, VDD, 0.0), np.where(bit, 0.0, VDD)]
    return Waveforms(names, np.column_stack(columns))


def read_errors(waves):
    half = VDD / 2
    words, masks = startup.streamed(waves, half)
    return measure.read_errors(startup.latch_states(waves, half), words, masks), words, masks


def test_clean_start_up_has_no_error_and_streams_the_latches():
    states = np.repeat(pattern()[np.newaxis], EVALUATIONS_PER_START, axis=0)
    errors, words, masks = read_errors(start_table(states))
    assert errors == 0
    assert np.array_equal(words, pattern())
    assert masks.all()


def test_a_cell_that_changes_its_mind_and_a_cleared_mask_bit_count():
    states = np.repeat(pattern()[np.newaxis], EVALUATIONS_PER_START, axis=0)
    states[3, 2, 9] = ~states[3, 2, 9]
    masks = np.ones((ROWS, COLUMNS), dtype=bool)
    masks[2, 9] = False
    errors, _, _ = read_errors(start_table(states, masks=masks))
    assert errors == 2


def test_a_streamed_bit_that_differs_from_every_evaluation_counts_seven_times():
    states = np.repeat(pattern()[np.newaxis], EVALUATIONS_PER_START, axis=0)
    words = pattern().copy()
    words[5, 0] = ~words[5, 0]
    errors, _, _ = read_errors(start_table(states, words=words))
    assert errors == EVALUATIONS_PER_START


def test_rows_out_of_order_are_refused():
    states = np.repeat(pattern()[np.newaxis], EVALUATIONS_PER_START, axis=0)
    with pytest.raises(MeasureError, match="streamed as row"):
        read_errors(start_table(states, rows=[1, 0, 2, 3, 4, 5, 6, 7]))


def test_missing_strobe_is_refused():
    states = np.repeat(pattern()[np.newaxis], EVALUATIONS_PER_START, axis=0)
    waves = start_table(states)
    waves.data[:, waves.index["id_valid"]] = 0.0
    with pytest.raises(MeasureError, match="id_valid"):
        read_errors(waves)


def test_strobe_read_on_a_coarse_grid_still_gives_eight_words():
    # a strobe that crosses a few ns early, as the interpolation of a 10 ns grid can make it
    states = np.repeat(pattern()[np.newaxis], EVALUATIONS_PER_START, axis=0)
    waves = start_table(states)
    valid = waves.index["id_valid"]
    waves.data[:, valid] = np.roll(waves.data[:, valid], -5)
    errors, words, _ = read_errors(waves)
    assert errors == 0
    assert np.array_equal(words, pattern())


def capture_table(settle, release):
    """Clock with falling edges at 25, 75, ... ns; col rises settle after each rising edge and falls
    release after the falling edge that takes it."""
    time = np.arange(0.0, 400e-9, 0.05e-9)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    read = (phase >= settle) & (phase < PERIOD / 2 + release)
    return time, clock, np.where(read & (time > PERIOD), VDD, 0.0)


def test_capture_margins_known_answer():
    time, clock, column = capture_table(8e-9, 0.3e-9)
    setup, hold = startup.capture_margins(time, clock, [column, np.zeros_like(time)], VDD / 2)
    assert setup == pytest.approx(17e-9, abs=0.1e-9)
    assert hold == pytest.approx(0.3e-9, abs=0.06e-9)


def test_capture_margins_take_the_worst_column_in_either_order():
    time, clock, slow = capture_table(12e-9, 0.3e-9)
    _, _, early = capture_table(8e-9, 0.2e-9)
    first = startup.capture_margins(time, clock, [slow, early], VDD / 2)
    last = startup.capture_margins(time, clock, [early, slow], VDD / 2)
    assert first == pytest.approx(last)
    assert first[0] == pytest.approx(13e-9, abs=0.1e-9)
    assert first[1] == pytest.approx(0.2e-9, abs=0.06e-9)


def test_capture_margins_need_a_column_that_moves():
    time, clock, _ = capture_table(8e-9, 0.3e-9)
    with pytest.raises(MeasureError, match="col changed"):
        startup.capture_margins(time, clock, [np.zeros_like(time)], VDD / 2)


RUSAGE = """No. of Data Rows : 652
Transient analysis time = 1234.5
Transient timepoints = 15870
"""


def test_run_cost_reads_rusage():
    minutes, points = startup.run_cost(RUSAGE)
    assert minutes == pytest.approx(20.575)
    assert points == 15870


def test_run_cost_without_rusage_fails():
    with pytest.raises(MeasureError, match="rusage"):
        startup.run_cost("No. of Data Rows : 652\n")
    with pytest.raises(MeasureError, match="unreadable"):
        startup.run_cost("Transient analysis time = fast\nTransient timepoints = 3\n")


def test_an_evaluation_that_never_ends_fails(monkeypatch):
    waves = start_table(np.repeat(pattern()[np.newaxis], EVALUATIONS_PER_START, axis=0))
    column = waves.index["ctl_cell_rst"]
    waves.data[waves.time > STREAM_START - 3 * PERIOD, column] = 0.0
    with pytest.raises(MeasureError, match="never rose again"):
        startup.evaluation_ends(waves, VDD / 2)


def with_enable(waves, rise):
    enable = np.where(waves.time >= rise, VDD, 0.0)
    return Waveforms(waves.names + ["enable"], np.column_stack([waves.data, enable]))


def two_start_ups(first_words, second_words):
    first = with_enable(start_table(np.repeat(first_words[np.newaxis], EVALUATIONS_PER_START, axis=0)), 50e-9)
    second = with_enable(start_table(np.repeat(second_words[np.newaxis], EVALUATIONS_PER_START, axis=0)), 50e-9)
    # the second start-up follows the first, with enable low in between
    offset = first.time[-1] + 1e-9
    shifted = second.data.copy()
    shifted[:, 0] += offset
    return Waveforms(first.names, np.vstack([first.data, shifted]))


def test_a_restart_is_cut_at_the_second_enable_and_reads_its_own_words():
    other = ~pattern()
    parts = startup.start_ups(two_start_ups(pattern(), other), VDD / 2)
    assert len(parts) == 2
    first = startup.read_start_up(parts[0], VDD / 2)
    second = startup.read_start_up(parts[1], VDD / 2)
    assert np.array_equal(first[0], pattern()) and first[2] == 0
    assert np.array_equal(second[0], other) and second[2] == 0


def test_one_start_up_gives_one_part():
    states = np.repeat(pattern()[np.newaxis], EVALUATIONS_PER_START, axis=0)
    assert len(startup.start_ups(with_enable(start_table(states), 50e-9), VDD / 2)) == 1


def test_a_run_without_enable_is_refused():
    states = np.repeat(pattern()[np.newaxis], EVALUATIONS_PER_START, axis=0)
    with pytest.raises(MeasureError):
        startup.start_ups(with_enable(start_table(states), 1.0), VDD / 2)


def test_same_id_ignores_a_bit_masked_in_either_start_up_only():
    words = pattern()
    masks = np.ones((ROWS, COLUMNS), dtype=bool)
    again = words.copy()
    again[2, 5] = ~again[2, 5]
    assert startup.same_id((words, masks), (again, masks)) == (1, False)
    masked = masks.copy()
    masked[2, 5] = False
    assert startup.same_id((words, masks), (again, masked)) == (1, True)
    assert startup.same_id((again, masked), (words, masks)) == (1, True)
    assert startup.same_id((words, masks), (words, masks)) == (0, True)
