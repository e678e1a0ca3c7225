import math
import os
import tomllib

import numpy as np
import pytest

from etaprint import latch_noise, noise_check, offset_finder
from etaprint.latch_noise import NoiseError
from etaprint.noise_check import CheckError

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = np.logspace(5, 10, 5 * 50 + 1)

# The tt run of the noise_check bench on the extracted cell: its gate spectrum (the .noise output of that
# run, copied to the case) and its count.
TT_SPECTRUM = os.path.join(CASES, "noise_check_spectrum_tt.txt")
TT_TAU = 133.31e-12
TT_READS, TT_DIFFERING, TT_RATIO = 400, 14, 0.46280


def row_limits():
    with open(offset_finder.CONFIGURATION, "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == "noise_check"]
    assert len(rows) == 1
    return rows[0]["min"], rows[0]["max"]


def tt_prediction():
    frequency, density, output = latch_noise.read_spectrum(TT_SPECTRUM)
    floor = noise_check.density_floor(density)
    return noise_check.predicted(frequency, output / density, floor, noise_check.STEP_TAUS * TT_TAU)


def single_pole(dc_gain=15.0, pole=80e6):
    return dc_gain / np.sqrt(1 + (FREQUENCY / pole) ** 2)


# source

def test_held_source_sigma_for_a_known_density():
    assert noise_check.source_sigma(20e-9, 25e-12) == pytest.approx(20e-9 / math.sqrt(50e-12), rel=1e-12)
    assert noise_check.source_sigma(20e-9, 25e-12) == pytest.approx(2.828e-3, rel=1e-3)


def test_held_gaussian_values_have_that_density():
    step, sigma = 1.0, 1.0
    values = np.random.default_rng(3).normal(0, sigma, (400, 256))
    power = np.mean(np.abs(np.fft.rfft(values, axis=1)) ** 2, axis=0) * 2 * step / values.shape[1]
    low = math.sqrt(np.mean(power[1:10]))
    assert low == pytest.approx(sigma * math.sqrt(2 * step), rel=0.05)
    assert noise_check.source_sigma(low, step) == pytest.approx(sigma, rel=0.05)


def test_held_density_falls_as_a_sinc():
    density = noise_check.held_density(np.array([1.0, 0.5 / 30e-12, 1 / 30e-12]), 10e-9, 30e-12)
    assert density[0] == pytest.approx(10e-9)
    assert density[1] == pytest.approx(10e-9 * 2 / math.pi)
    assert density[2] == pytest.approx(0.0, abs=1e-20)


@pytest.mark.parametrize("density, step", [(0.0, 1e-12), (1e-9, 0.0), (-1e-9, 1e-12), (math.nan, 1e-12)])
def test_source_without_a_density_or_a_step_fails(density, step):
    with pytest.raises(CheckError, match="gives no source"):
        noise_check.source_sigma(density, step)


def test_floor_is_the_lowest_density():
    assert noise_check.density_floor([3e-8, 1.4e-8, 2e-8]) == pytest.approx(1.4e-8)
    assert noise_check.density_floor([1.4e-8, 3e-8]) == pytest.approx(1.4e-8)
    with pytest.raises(CheckError, match="not a positive value"):
        noise_check.density_floor([1.4e-8, math.nan])
    with pytest.raises(CheckError, match="not a positive value"):
        noise_check.density_floor([])


# prediction through the model's band and path

def test_prediction_of_a_flat_source_over_a_known_band():
    gain = single_pole()
    upper = latch_noise.unity_gain(FREQUENCY, gain)
    probability, noise, top = noise_check.predicted(FREQUENCY, gain, 10e-9, 1e-15)
    expected = math.sqrt(2) * 10e-9 * math.sqrt(upper - latch_noise.LOWER_HZ)
    assert top == pytest.approx(upper)
    assert upper == pytest.approx(80e6 * math.sqrt(15 ** 2 - 1), rel=2e-3)
    assert noise == pytest.approx(expected, rel=1e-6)
    assert probability == pytest.approx(0.5 * math.erfc(1e-3 / expected / math.sqrt(2)), rel=1e-6)


def test_ratio_of_a_known_count():
    assert noise_check.ratio(30, 400, 0.075) == pytest.approx(1.0)
    assert noise_check.ratio(15, 400, 0.075) == pytest.approx(0.5)


@pytest.mark.parametrize("differing, reads, probability", [(5, 0, 0.1), (401, 400, 0.1), (-1, 400, 0.1),
                                                            (15, 400, 0.0), (15, 400, 1.0), (15, 400, math.nan),
                                                            (1.5, 400, 0.1)])
def test_ratio_without_a_count_or_a_probability_fails(differing, reads, probability):
    with pytest.raises(CheckError):
        noise_check.ratio(differing, reads, probability)


def test_recorded_tt_run_gives_its_printed_ratio():
    probability, noise, _ = tt_prediction()
    assert noise == pytest.approx(0.69681e-3, rel=1e-4)
    assert noise_check.ratio(TT_DIFFERING, TT_READS, probability) == pytest.approx(TT_RATIO, rel=1e-4)


ALTERED = {
    "band twice too wide": ("unity_gain", lambda original: lambda f, g: 2 * original(f, g)),
    "band half as wide": ("unity_gain", lambda original: lambda f, g: 0.5 * original(f, g)),
    "noise path twice too large": ("both_gates", lambda original: lambda rms: 2 * original(rms)),
    "noise path half as large": ("both_gates", lambda original: lambda rms: 0.5 * original(rms)),
}


@pytest.mark.parametrize("differing", [TT_DIFFERING, 30])
@pytest.mark.parametrize("case", sorted(ALTERED))
def test_model_off_by_two_fails_the_row(monkeypatch, case, differing):
    low, high = row_limits()
    name, alter = ALTERED[case]
    monkeypatch.setattr(latch_noise, name, alter(getattr(latch_noise, name)))
    probability, _, _ = tt_prediction()
    found = noise_check.ratio(differing, TT_READS, probability)
    assert not low <= found <= high, f"{case}: ratio {found:.3f} inside {low} to {high}"


def test_count_that_the_model_expects_holds_the_row():
    low, high = row_limits()
    probability, _, _ = tt_prediction()
    expected = round(TT_READS * probability)
    assert expected == 30
    assert low <= noise_check.ratio(expected, TT_READS, probability) <= high


# the reads in the log

def log_of(values):
    return "".join(f"read_difference = {value}\n" for value in values)


def test_reads_are_taken_from_the_log():
    values = noise_check.read_differences("Circuit: x\n" + log_of([1.19, -1.18, 1.2]), 3, 1.2)
    assert values == [1.19, -1.18, 1.2]
    assert sum(1 for value in values if value < 0) == 1


@pytest.mark.parametrize("log, message", [
    (log_of([1.19, 1.2]), "holds 2 reads, 3 were run"),
    (log_of([1.19, 1.2, 1.2, 1.2]), "holds 4 reads, 3 were run"),
    (log_of([1.19, "nan", 1.2]), "not a number"),
    (log_of([1.19, "$&difference", 1.2]), "not a number"),
    (log_of([1.19, 0.2, 1.2]), "had not resolved"),
    ("", "holds 0 reads"),
])
def test_missing_garbled_or_unresolved_reads_fail(log, message):
    with pytest.raises(CheckError, match=message):
        noise_check.read_differences(log, 3, 1.2)


def test_deck_reads_the_cell_with_seeded_noise(tmp_path):
    step, sigma = 33e-12, 2.4e-3
    source = lambda parameter: f"trrandom(2 {step:.6g} 2.58e-08 {sigma:.6g} {{{parameter}}})"
    netlist = offset_finder.schematic()
    bench = offset_finder.Bench(str(tmp_path), offset_finder.header("tt"), netlist, single=True, source=source,
                                end=noise_check.read_end(0.3e-9, 1e-9, 130e-12))
    text = noise_check.deck(bench, 0.1e-3, sigma, step, 7, 1.2)
    assert "trrandom(2 3.3e-11 2.58e-08 0.0024 {offset_test})" in open(tmp_path / "copy.spice").read()
    assert ".param offset_xr0c0=0.0001" in text
    assert "repeat 7" in text
    assert "echo read_difference = $&difference" in text


def test_reads_are_taken_after_the_slowest_drive_has_resolved():
    assert noise_check.read_end(0.3e-9, 1e-9, 100e-12) == pytest.approx(offset_finder.RELEASE + 3.5e-9)
    with pytest.raises(CheckError, match="no read time"):
        noise_check.read_end(0.3e-9, math.nan, 100e-12)
    with pytest.raises(CheckError, match="no read time"):
        noise_check.read_end(0.3e-9, 1e-9, 0.0)
    with pytest.raises(CheckError, match="no read time"):
        noise_check.read_end(-0.3e-9, 1e-9, 100e-12)


def test_header_with_mismatch_fails(tmp_path):
    with pytest.raises(CheckError, match="mismatch"):
        noise_check.run(str(tmp_path), offset_finder.header("tt", seed=1), offset_finder.schematic(), reads=3)


def test_missing_signoff_variables_fail(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise_check.main([]) == 1
    assert "needs SIGNOFF_DIR" in capsys.readouterr().err


def test_kernel_command_needs_a_finished_run(tmp_path, capsys):
    assert noise_check.main(["kernel"]) == 2
    assert noise_check.main(["kernel", str(tmp_path)]) == 1
    assert "noise check kernel failed" in capsys.readouterr().err
    (tmp_path / "command.log").write_text("reads = 400\ndiffering_reads = 14\n")
    (tmp_path / "header.spice").write_text(offset_finder.header("tt"))
    (tmp_path / "cells.spice").write_text(offset_finder.schematic())
    assert noise_check.main(["kernel", str(tmp_path)]) == 1
    assert "prints systematic_mv 0 times" in capsys.readouterr().err


# the decision kernel

def exponential_kernel(tau, step=1e-12):
    times = np.arange(-100e-12, 25 * tau, step)
    shares = np.where(times < 0, 1.0, np.exp(-np.maximum(times, 0) / tau))
    shares[-1] = 0.0
    return latch_noise.Kernel(times, shares)


def test_exponential_kernel_passes_white_noise_up_to_a_quarter_over_tau():
    tau = 100e-12
    frequency = np.logspace(5, 12, 7 * 40 + 1)
    kernel = exponential_kernel(tau)
    weight = latch_noise.decision_weight(frequency, kernel)
    assert weight[0] == pytest.approx(1.0, abs=1e-6)
    pole = latch_noise.decision_weight(np.array([1 / (2 * math.pi * tau)]), kernel)[0]
    assert pole == pytest.approx(1 / math.sqrt(2), rel=0.01)
    noise, band = latch_noise.kernel_rms(frequency, np.full(frequency.size, 10e-9), kernel)
    assert band == pytest.approx(1 / (4 * tau), rel=0.02)
    assert noise == pytest.approx(math.sqrt(2) * 10e-9 * math.sqrt(1 / (4 * tau)), rel=0.02)
    _, twice = latch_noise.kernel_rms(frequency, np.full(frequency.size, 10e-9), exponential_kernel(tau / 2))
    assert twice == pytest.approx(2 * band, rel=0.02)


@pytest.mark.parametrize("shares, message", [([1.0, 0.5, 0.1], "not from 1 to 0"), ([1.3, 0.5, 0.0], "not from 1 to 0"),
                                             ([1.0, math.nan, 0.0], "not finite"), ([1.0, 0.0], "three or more")])
def test_kernel_that_does_not_fall_from_one_to_zero_fails(shares, message):
    times = np.arange(len(shares)) * 1e-10
    with pytest.raises(NoiseError, match=message):
        latch_noise.decision_weight(np.array([1e6, 1e9]), latch_noise.Kernel(times, np.array(shares)))
