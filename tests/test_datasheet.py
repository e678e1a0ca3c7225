import os
import shutil

import pytest

from etaprint import datasheet
from etaprint.datasheet import DatasheetError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run_with(tmp_path, name):
    spec = tmp_path / "spec"
    spec.mkdir()
    shutil.copy(os.path.join(CASES, name), spec / "values.csv")
    return str(tmp_path)


def test_values_by_corner_die_and_setting(tmp_path):
    values = datasheet.values_of(run_with(tmp_path, "datasheet_values.csv"))
    assert values["ones_fraction"][("tt", 1, "")] == 0.516
    assert values["ones_fraction"][("slow_cold", 2, "")] == 0.469
    assert values["vddi_rise"][("fast_hot", None, "enable_pulse=1")] == 294.06
    assert datasheet.folder_of("fast_hot", None, "enable_pulse=1") == "fast_hot_enable_pulse_1"
    assert datasheet.folder_of("slow_cold", 2) == "slow_cold_sample_2"


@pytest.mark.parametrize("reverse", [False, True])
def test_table_takes_the_least_and_greatest_in_both_orders(tmp_path, reverse):
    folder = run_with(tmp_path, "datasheet_values.csv")
    if reverse:
        path = os.path.join(folder, "spec", "values.csv")
        with open(path) as handle:
            lines = handle.read().splitlines()
        with open(path, "w") as handle:
            handle.write("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    values = datasheet.values_of(folder)
    row = {"ones_fraction": {"figure": "array_eval.ones_fraction", "min": 0.4, "max": 0.6}}
    cells = datasheet.electrical_table(row, values, "a pass").splitlines()[2].split("|")
    assert cells[3].strip() == "0.469 (slow_cold die 2)"
    assert cells[5].strip() == "0.516 (tt die 1)"


def test_garbled_value_fails(tmp_path):
    with pytest.raises(DatasheetError, match="line 2"):
        datasheet.values_of(run_with(tmp_path, "datasheet_values_garbled.csv"))


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.values_of(str(tmp_path))


def test_datasheet_without_markers_fails(tmp_path):
    page = tmp_path / "datasheet.md"
    page.write_text("# no markers\n")
    with pytest.raises(DatasheetError, match="needs one"):
        datasheet.write(str(page), "| a |")


def test_flow_rows_name_their_liberty_corners_not_tt():
    values = {"flow_hold_slack": {("tt", None, ""): 0.0959}}
    row = {"flow_hold_slack": {"figure": "flow.hold_slack_ns", "min": 0}}
    line = datasheet.electrical_table(row, values, "a pass").splitlines()[2]
    assert "Liberty" in line and "5% derate" in line
    assert "(tt)" not in line and "not a corner" not in line
    assert line.split("|")[3].strip() == "0.0959"
