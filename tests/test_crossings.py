import os

import pytest

from etaprint import crossings
from etaprint.crossings import CrossingsError, Row

CASES = os.path.join(os.path.dirname(__file__), "cases")
FOLDER = os.path.join(CASES, "crossings")
CORNERS = ["slow_hot", "fast_cold"]


def read(folder, bench):
    return crossings.read_bench(os.path.join(CASES, folder), bench, CORNERS)


def test_figures_of_each_run():
    runs = read("crossings", "row_driver")
    assert set(runs) == {("slow_hot", ""), ("fast_cold", "")}
    assert runs["fast_cold", ""].figures["rwl_settle_ns"][:2] == (0.13659, 0.13659)
    assert not runs["slow_hot", ""].failure


def test_variants_and_a_failed_run():
    runs = read("crossings", "power_control")
    assert runs["fast_cold", "enable_pulse=0.0"].figures["vddi_at_ready_v"][2] == "1.3146"
    failed = runs["slow_hot", "enable_pulse=1.0"]
    assert failed.failure.startswith("the post of bench power_control exited with 1: extra = 1")
    assert not failed.figures


def test_range_over_dies():
    runs = read("crossings", "array_release")
    least, greatest, text = runs["fast_cold", "mismatch"].figures["ones_fraction"]
    assert (least, greatest) == (0.54688, 0.55469)
    assert text == "0.54688 to 0.55469"
    assert runs["slow_hot", "mismatch"].failure.startswith("2 of 2 runs failed")


def test_unknown_corner_fails():
    with pytest.raises(CrossingsError, match="fast_hto"):
        read("crossings_garbled", "row_driver")


def test_unfinished_log_fails():
    with pytest.raises(CrossingsError, match="did not finish"):
        read("crossings_truncated", "row_driver")


def test_missing_log_fails():
    with pytest.raises(CrossingsError, match="cannot read"):
        read("crossings", "column_buffer")


def test_refused_configuration_fails_every_corner():
    runs = crossings.read_log("SIGNOFF ERROR: the deck of bench x never uses {y}\n", "x", CORNERS)
    assert all(run.failure.startswith("SIGNOFF ERROR") for run in runs.values())


def test_corner_without_result_fails():
    text = "row_driver fast_cold: rwl_settle_ns=0.13659\nNot a sign-off. Schematic of row_driver\n"
    runs = crossings.read_log(text, "row_driver", CORNERS)
    assert runs["slow_hot", ""].failure == "signoff printed no result for this corner"


def test_limits_by_figure():
    rows = crossings.read_rows([os.path.join(FOLDER, "rows.toml")])
    assert "row_driver.rwl_settle_ns" not in rows
    band = rows["array_release.ones_fraction"][0]
    assert band.holds(0.41, 0.55) and not band.holds(0.39, 0.5) and not band.holds(0.5, 0.56)
    assert Row("x", "f", 200, 1000, "ns").limit() == "200 to 1000 ns"
    assert Row("x", "f", None, 1.5, "us").limit() == "at most 1.5 us"


def test_document(tmp_path):
    document = tmp_path / "crossings.md"
    result = crossings.main([os.path.join(FOLDER, "crossings.toml"), FOLDER, str(document),
                             "--corners", ",".join(CORNERS), "--rows", os.path.join(FOLDER, "rows.toml")])
    text = document.read_text()
    assert result == 1
    assert text.startswith("# ")
    assert "written by `make crossings`" in text
    assert "| row_driver | row_driver | rwl_settle_ns | no row | 0.31794 | 0.13659 | recorded |" in text
    assert "| vddi_rise_ns | 200 to 1000 ns (rise_window) | 1403.1 / failed | 419.74 |" in text
    assert "array_release.ones_fraction at fast_cold mismatch is 0.54688 to 0.55469, outside row ones_band" in text
    assert "power_control at slow_hot enable_pulse=1.0 failed to run" in text
    assert "| row_driver | `signoff sim bench/crossings.toml row_driver --corner slow_hot,fast_cold -j 3 --out build/signoff/crossings/row_driver` | 0.1 min |" in text


def test_missing_corner_in_configuration(tmp_path, capsys):
    result = crossings.main([os.path.join(FOLDER, "crossings.toml"), FOLDER, str(tmp_path / "out.md"),
                             "--corners", "slow_hot,fast_hot_low"])
    assert result == 1
    assert "fast_hot_low" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_stretch_miss_is_listed_and_passes(tmp_path):
    configuration = tmp_path / "crossings.toml"
    text = open(os.path.join(FOLDER, "crossings.toml")).read()
    configuration.write_text(text.split("[[bench]]")[0] + '[[bench]]\nname = "row_driver"\ndeck = "x.sp"\n')
    rows = tmp_path / "rows.toml"
    rows.write_text('[[spec]]\nname = "quick"\nfigure = "row_driver.rwl_fall_ns"\nmax = 0.2\nstretch = true\n')
    document = tmp_path / "crossings.md"
    result = crossings.main([str(configuration), FOLDER, str(document), "--corners", ",".join(CORNERS),
                             "--rows", str(rows)])
    text = document.read_text()
    assert result == 0
    assert "row_driver.rwl_fall_ns at slow_hot is 0.31794, outside stretch row quick" in text
    assert "| rise_s |" not in text
