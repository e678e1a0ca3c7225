import math
import os

import numpy as np
import pytest

from etaprint import bisection, model
from etaprint.model import Die, ModelError

CASES = os.path.join(os.path.dirname(__file__), "cases")
SIGMA = 2e-3


# one cell at one noise sigma

def test_cell_one_sigma_from_balance_reads_wrong_once_in_six():
    assert model.read_error(SIGMA, SIGMA) == pytest.approx(0.158655, abs=1e-6)
    assert model.read_error(-SIGMA, SIGMA) == pytest.approx(0.158655, abs=1e-6)


def test_chance_of_a_one_follows_the_sign_of_the_offset():
    assert model.one_probability(SIGMA, SIGMA) == pytest.approx(0.841345, abs=1e-6)
    assert model.one_probability(-SIGMA, SIGMA) == pytest.approx(0.158655, abs=1e-6)
    assert model.one_probability(0.0, SIGMA) == pytest.approx(0.5)


def test_seven_reads_of_that_cell():
    error = model.read_error(SIGMA, SIGMA)
    assert model.masked(error) == pytest.approx(1 - 0.841345 ** 7 - 0.158655 ** 7, abs=1e-5)
    assert model.masked(error) == pytest.approx(0.70165, abs=1e-4)
    assert model.kept_wrong(error) == pytest.approx(0.158655 ** 7, rel=1e-4)


def test_twice_the_noise_is_not_the_same_cell():
    assert model.read_error(SIGMA, 2 * SIGMA) == pytest.approx(0.308538, abs=1e-6)


def test_balanced_cell_is_masked_unless_all_seven_agree():
    assert model.masked(0.5) == pytest.approx(1 - 2 / 128)
    assert model.masked(0.0) == 0.0


def test_residual_error_of_a_balanced_and_a_certain_cell():
    assert model.residual_error([0.5, 0.0]) == pytest.approx(0.5 ** 7 / (1 + 2 * 0.5 ** 7))


def test_residual_error_without_a_kept_bit_fails():
    with pytest.raises(ModelError, match="no bit"):
        model.residual_error([])


@pytest.mark.parametrize("noise", [0.0, -SIGMA, math.nan])
def test_noise_that_is_not_positive_fails(noise):
    with pytest.raises(ModelError, match="positive"):
        model.one_probability(SIGMA, noise)


# published case: "a 39 fJ/bit IC identification system based on FET mismatch with masked addressing",
# Section 3 Eq. (9) and (10), and Section 5: with 1.5 mV of input-referred noise, a reliability threshold
# of 1e-10 is met by cells more than 10 mV from balance.

PUBLISHED_NOISE = 1.5e-3
PUBLISHED_THRESHOLD = 1e-10


def test_published_reliability_threshold():
    assert model.read_error(10e-3, PUBLISHED_NOISE) < PUBLISHED_THRESHOLD
    assert model.read_error(9e-3, PUBLISHED_NOISE) > PUBLISHED_THRESHOLD


def test_published_threshold_from_the_inverted_equation():
    from scipy import special
    threshold = math.sqrt(2) * PUBLISHED_NOISE * special.erfinv(1 - 2 * PUBLISHED_THRESHOLD)
    assert threshold == pytest.approx(9.54e-3, abs=0.01e-3)
    assert model.read_error(threshold, PUBLISHED_NOISE) == pytest.approx(PUBLISHED_THRESHOLD, rel=1e-3)


def test_probability_of_a_one_is_the_published_equation():
    for offset in (-3e-3, -0.5e-3, 0.7e-3, 4e-3):
        published = 0.5 * (1 + math.erf(offset / (math.sqrt(2) * PUBLISHED_NOISE)))
        assert model.one_probability(offset, PUBLISHED_NOISE) == pytest.approx(published, rel=1e-9)


# flips

def test_flip_of_a_cell_that_changes_sides():
    flips = model.flip_probability(SIGMA, -SIGMA, SIGMA, SIGMA)
    assert flips == pytest.approx(0.841345 ** 2 + 0.158655 ** 2, abs=1e-5)
    assert model.flip_probability(-SIGMA, SIGMA, SIGMA, SIGMA) == pytest.approx(flips)


def test_cell_far_from_balance_never_flips():
    assert model.flip_probability(math.inf, 60e-3, SIGMA, 3 * SIGMA) == pytest.approx(0.0, abs=1e-12)
    assert model.flip_probability(-math.inf, math.inf, SIGMA, SIGMA) == 1.0


def test_flip_uses_each_side_its_own_noise():
    # a balanced cell at typical reads 1 half the time, whatever the corner's noise
    assert model.flip_probability(0.0, 40e-3, SIGMA, SIGMA) == pytest.approx(0.5)
    assert model.flip_probability(40e-3, 0.0, SIGMA, SIGMA) == pytest.approx(0.5)
    one_sided = model.flip_probability(SIGMA, SIGMA, SIGMA, 2 * SIGMA)
    other = model.flip_probability(SIGMA, SIGMA, 2 * SIGMA, SIGMA)
    assert one_sided == pytest.approx(other)
    assert one_sided == pytest.approx(0.841345 * 0.308538 + 0.158655 * 0.691462, abs=1e-5)


# a die

def die(typical, corner, noise_typical=SIGMA, noise_corner=SIGMA):
    return Die(dict(enumerate(typical)), dict(enumerate(corner)), noise_typical, noise_corner)


def test_die_of_one_sigma_cells():
    cells = die([SIGMA, -SIGMA, math.inf, -math.inf], [SIGMA, -SIGMA, math.inf, -math.inf])
    assert cells.masked_fraction == pytest.approx(0.70165 / 2, abs=1e-4)
    kept = 2 * (0.841345 ** 7 + 0.158655 ** 7) + 2
    assert cells.residual_error == pytest.approx(2 * 0.158655 ** 7 / kept, rel=1e-3)


def test_die_takes_the_corner_for_its_mask():
    near = die([math.inf], [SIGMA])
    far = die([SIGMA], [math.inf])
    assert near.masked_fraction == pytest.approx(0.70165, abs=1e-4)
    assert far.masked_fraction == 0.0


def test_die_model_flips_in_both_orders():
    first = die([SIGMA, 20e-3], [-SIGMA, 20e-3])
    second = die([-SIGMA, 20e-3], [SIGMA, 20e-3])
    assert first.model_flips == pytest.approx(second.model_flips)
    assert first.model_flips == pytest.approx((0.841345 ** 2 + 0.158655 ** 2) / 2, abs=1e-5)


def test_die_with_different_cells_fails():
    with pytest.raises(ModelError, match="different cells"):
        Die({"xr0c0": SIGMA}, {"xr0c1": SIGMA}, SIGMA, SIGMA)


def test_die_with_an_offset_that_is_not_a_number_fails():
    with pytest.raises(ModelError, match="not a number"):
        die([SIGMA, math.nan], [SIGMA, SIGMA])
    with pytest.raises(ModelError, match="not a number"):
        die([SIGMA, "near"], [SIGMA, SIGMA])


def test_die_without_noise_fails():
    with pytest.raises(ModelError, match="noise_corner"):
        die([SIGMA], [SIGMA], SIGMA, 0.0)


def test_empty_die_fails():
    with pytest.raises(ModelError, match="no cells"):
        Die({}, {}, SIGMA, SIGMA)


# die yield of the ones fraction

def test_ones_outside_for_a_fair_cell():
    expected = sum(math.comb(128, k) for k in range(128 + 1) if k / 128 < 0.40 or k / 128 > 0.60) / 2 ** 128
    assert model.ones_outside(0.5) == pytest.approx(expected, rel=1e-9)
    assert model.ones_outside(0.5) == pytest.approx(0.027, abs=0.002)


def test_ones_outside_rises_with_a_lean_either_way():
    assert model.ones_outside(0.55) == pytest.approx(model.ones_outside(0.45), rel=1e-9)
    assert model.ones_outside(0.55) > 4 * model.ones_outside(0.5)


def test_ones_outside_of_a_probability_above_one_fails():
    with pytest.raises(ModelError, match="between 0 and 1"):
        model.ones_outside(1.2)


# offset distribution from the bisection's brackets

def bisected(values, noise, window=model.WINDOW, steps=model.STEPS):
    """Brackets of known offsets as the model's bisection leaves them."""
    def decide(sources):
        return {key: sources[key] < values[key] for key in sources}
    span = window * noise
    found = bisection.bisect(decide, list(values), span=span, resolution=span / 2 ** steps * (1 + 1e-9),
                                 open_ends=True)
    return {key: (offset.low, offset.high) for key, offset in found.items()}


def test_interval_fit_finds_the_spread_of_a_known_draw():
    draw = np.random.default_rng(7).normal(0.4e-3, 40e-3, 4000)
    brackets = bisected(dict(enumerate(draw)), 1.9e-3)
    mean, sigma = model.interval_normal(list(brackets.values()))
    assert sigma == pytest.approx(40e-3, rel=0.08)
    assert mean == pytest.approx(0.4e-3, abs=2e-3)


def test_interval_fit_with_too_few_closed_brackets_fails():
    with pytest.raises(ModelError, match="too few"):
        model.interval_normal([(0.0, math.inf), (-math.inf, 0.0), (0.0, 1e-3), (-1e-3, 0.0)])


def test_bracket_upside_down_fails():
    with pytest.raises(ModelError, match="not an offset"):
        model.bracket((2e-3, 1e-3))


# averaged over a bracket

def test_bracket_gives_the_average_of_its_cell():
    cell = die([(0.0, 2 * SIGMA)], [(0.0, 2 * SIGMA)])
    points = (np.arange(model.BRACKET_POINTS) + 0.5) * 2 * SIGMA / model.BRACKET_POINTS
    expected = np.mean([model.masked(model.read_error(value, SIGMA)) for value in points])
    assert cell.masked_fraction == pytest.approx(expected, rel=1e-9)
    assert cell.masked_fraction != pytest.approx(die([SIGMA], [SIGMA]).masked_fraction, rel=1e-3)


def test_residual_error_of_bracketed_dies_is_not_biased():
    rng = np.random.default_rng(11)
    exact, found = 0.0, 0.0
    for _ in range(40):
        values = dict(enumerate(rng.normal(0.0, 40e-3, 128)))
        exact += Die(values, values, 1.9e-3, 1.9e-3).residual_error
        brackets = bisected(values, 1.9e-3)
        found += Die(brackets, brackets, 1.9e-3, 1.9e-3).residual_error
    assert found == pytest.approx(exact, rel=0.15)


# what the bench prints

def test_figures_take_the_corner_noise_for_the_mask():
    values = {key: value for key, value in enumerate(np.random.default_rng(3).normal(0.0, 40e-3, 128))}
    bits = {key: value > 0 for key, value in values.items()}
    quiet = model.figures(Die(values, values, 1.9e-3, 1.2e-3), bits, bits, 4 * 1.2e-3)
    noisy = model.figures(Die(values, values, 1.2e-3, 1.9e-3), bits, bits, 4 * 1.9e-3)
    assert quiet["masked_fraction"] == pytest.approx(Die(values, values, 1.2e-3, 1.2e-3).masked_fraction)
    assert noisy["masked_fraction"] == pytest.approx(Die(values, values, 1.9e-3, 1.9e-3).masked_fraction)
    assert noisy["masked_fraction"] > 1.3 * quiet["masked_fraction"]
    assert quiet["noise_mv"] == pytest.approx(1.2)
    assert quiet["noise_typical_mv"] == pytest.approx(1.9)


def test_figures_count_the_transistor_flips_once():
    values = {key: value for key, value in enumerate(np.linspace(-60e-3, 60e-3, 128))}
    typical = {key: value > 0 for key, value in values.items()}
    corner = dict(typical)
    for key in (3, 70, 90):
        corner[key] = not corner[key]
    found = model.figures(Die(values, values, SIGMA, SIGMA), corner, typical, 4 * SIGMA)
    assert found["transistor_flip_pct"] == pytest.approx(3 / 128 * 100)
    assert found["flip_gap_pp"] == pytest.approx(abs(found["model_flip_pct"] - 3 / 128 * 100))


def test_figures_with_bits_of_other_cells_fail():
    values = {0: SIGMA, 1: -SIGMA, 2: 3 * SIGMA, 3: -3 * SIGMA}
    with pytest.raises(ModelError, match="different cells"):
        model.figures(Die(values, values, SIGMA, SIGMA), {0: True}, {0: True}, 4 * SIGMA)


# cells table and the testbench's stand-in

def write_table(path, lines, header="cell row column typical_mv corner_mv p_one"):
    path.write_text("# noise_typical_mv 2 noise_corner_mv 2\n" + header + "\n" + "\n".join(lines) + "\n")
    return str(path)


def full_table():
    return [f"xr{row}c{column} {row} {column} 1.0 1.0 {0.25 if (row, column) == (3, 5) else 1.0:.9e}"
            for row in range(8) for column in range(16)]


def test_cells_table_of_a_die_reads_back(tmp_path):
    from types import SimpleNamespace
    cells = [SimpleNamespace(key=f"xr{row}c{column}", row=row, column=column) for row in range(8) for column in range(16)]
    offsets = {cell.key: (0.0, 2 * SIGMA) if cell.row == 2 else (-math.inf, -0.05) for cell in cells}
    path = str(tmp_path / "cells.txt")
    model.write_cells(path, Die(offsets, offsets, SIGMA, SIGMA), SimpleNamespace(cells=cells))
    ones = model.read_cells(path)
    assert len(ones) == 128
    assert ones[0, 0] == 0.0
    assert ones[2, 5] == pytest.approx(np.mean(model.one_probability(model.spread((0.0, 2 * SIGMA)), SIGMA)))


def test_export_writes_every_cell_in_parts_per_million(tmp_path):
    cells = write_table(tmp_path / "cells.txt", full_table())
    out = tmp_path / "stand_in.txt"
    model.export(cells, str(out), "a run")
    lines = [line for line in out.read_text().splitlines() if not line.startswith("#")]
    assert len(lines) == 128
    assert "3 5 250000" in lines
    assert "0 0 1000000" in lines
    assert out.read_text().startswith("# Generated by python3 -m etaprint.model export")


def test_cells_table_with_a_missing_cell_fails(tmp_path):
    cells = write_table(tmp_path / "cells.txt", full_table()[:-1])
    with pytest.raises(ModelError, match="every cell"):
        model.read_cells(cells)


def test_cells_table_with_a_garbled_line_fails(tmp_path):
    lines = full_table()
    lines[7] = "xr0c7 0 seven 1.0 1.0 0.5"
    with pytest.raises(ModelError, match="line 9"):
        model.read_cells(write_table(tmp_path / "cells.txt", lines))


def test_cells_table_with_a_probability_above_one_fails(tmp_path):
    lines = full_table()
    lines[0] = "xr0c0 0 0 1.0 1.0 1.5"
    with pytest.raises(ModelError, match="not a probability"):
        model.read_cells(write_table(tmp_path / "cells.txt", lines))


def test_cells_table_with_a_cell_twice_fails(tmp_path):
    lines = full_table()
    lines[1] = "xr0c0 0 0 1.0 1.0 0.5"
    with pytest.raises(ModelError, match="twice"):
        model.read_cells(write_table(tmp_path / "cells.txt", lines))


def test_cells_table_without_its_header_fails(tmp_path):
    with pytest.raises(ModelError, match="header"):
        model.read_cells(write_table(tmp_path / "cells.txt", full_table(), header="cell row column p_one"))


def test_missing_cells_table_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.read_cells(str(tmp_path / "none.txt"))


def test_model_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# flips without noise, and dies past the flip limit

def test_noiseless_flips_count_cells_that_change_side_in_both_orders():
    first = die([1e-3, -1e-3, 5e-3, (0.0, math.inf)], [-1e-3, -1e-3, 5e-3, (2e-3, 3e-3)])
    second = die([-1e-3, -1e-3, 5e-3, (2e-3, 3e-3)], [1e-3, -1e-3, 5e-3, (0.0, math.inf)])
    assert model.noiseless_flips(first) == pytest.approx(0.25)
    assert model.noiseless_flips(second) == pytest.approx(0.25)


def test_flip_chance_of_a_random_change_is_an_angle():
    assert model.cell_flip_chance(0.0, 40e-3, 0.0, 4e-3) == pytest.approx(math.atan(0.1) / math.pi, rel=1e-4)
    assert model.cell_flip_chance(0.0, 40e-3, 0.0, 4e-3) == pytest.approx(0.0317, abs=1e-4)


def test_flip_chance_of_a_common_shift_in_both_directions():
    up = model.cell_flip_chance(0.0, 40e-3, 3e-3, 0.0)
    down = model.cell_flip_chance(0.0, 40e-3, -3e-3, 0.0)
    assert up == pytest.approx(down)
    assert up == pytest.approx(0.029893, abs=1e-6)
    assert model.cell_flip_chance(1e-3, 40e-3, 0.0, 0.0) == 0.0
    both = model.cell_flip_chance(0.0, 40e-3, 3e-3, 4e-3)
    assert both > model.cell_flip_chance(0.0, 40e-3, 0.0, 4e-3)


@pytest.mark.parametrize("sigma, change", [(0.0, 4e-3), (40e-3, -1e-3), (math.nan, 4e-3)])
def test_flip_chance_without_a_spread_fails(sigma, change):
    with pytest.raises(ModelError, match="give no flips"):
        model.cell_flip_chance(0.0, sigma, 0.0, change)


def test_dies_over_the_flip_limit():
    expected = sum(math.comb(128, k) * 0.1 ** k * 0.9 ** (128 - k) for k in range(13, 129))
    assert model.flips_over(0.1) == pytest.approx(expected, rel=1e-9)
    assert model.flips_over(0.0) == 0.0
    assert model.flips_over(0.03) < 1e-3 < model.flips_over(0.06)
    with pytest.raises(ModelError, match="between 0 and 1"):
        model.flips_over(1.5)


def test_flip_figures_of_a_die_without_flips():
    cells = die([1e-3, -1e-3, 5e-3], [1e-3, -1e-3, 5e-3])
    found = model.flip_figures(cells, {"offset_sigma_mv": 40.0, "change_sigma_mv": 0.0}, 0.2e-3, 0.2e-3)
    assert found["noiseless_flip_pct"] == 0.0
    assert found["dies_over_flip_limit"] == 0.0
    assert found["change_from_flips"] == 0
    assert found["noise_flip_share_pp"] == pytest.approx(cells.model_flips * 100)


def test_change_sigma_from_the_die_own_flips():
    flips = math.atan(0.1) / math.pi
    assert model.change_from_flips(0.0, 40e-3, 0.0, flips) == pytest.approx(4e-3, rel=1e-6)
    assert model.change_from_flips(0.0, 40e-3, 3e-3, 0.01) == 0.0
    cells = die([1e-3, -1e-3, 5e-3, 6e-3], [1e-3, 1e-3, 5e-3, 6e-3])
    found = model.flip_figures(cells, {"offset_sigma_mv": 40.0}, 0.0, 0.0)
    assert found["change_from_flips"] == 1
    assert found["cell_flip_chance_pct"] == pytest.approx(25.0, rel=1e-6)
    assert found["dies_over_flip_limit"] > 0.99
