import os

import pytest

from etaprint import corner_flips
from etaprint.corner_flips import FlipError

HEADER = os.path.join(os.path.dirname(__file__), "cases", "header_slow_cold.spice")


def slow_cold():
    with open(HEADER) as handle:
        return handle.read()


def test_typical_copy_keeps_the_seed_and_changes_the_corner():
    text = corner_flips.typical_header(slow_cold(), 1.2, 25)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text
    assert "cornerCAP.lib cap_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".temp 25\n" in text and ".temp -40" not in text
    assert ".param vdd=1.2\n" in text and "1.08" not in text
    assert ".option seed=3" in text


def test_typical_corner_comes_from_the_locked_limits():
    assert corner_flips.typical_corner() == (1.2, 25.0)


def test_header_without_temperature_is_refused():
    text = "\n".join(line for line in slow_cold().splitlines() if not line.startswith(".temp"))
    with pytest.raises(FlipError, match="temp"):
        corner_flips.typical_header(text, 1.2, 25)


def test_unknown_model_file_is_refused():
    text = slow_cold() + ".lib /somewhere/cornerXYZ.lib xyz_ss\n"
    with pytest.raises(FlipError, match="cornerXYZ.lib"):
        corner_flips.typical_header(text, 1.2, 25)


def test_deck_body_drops_models_cells_and_supply():
    body = corner_flips.deck_body()
    assert ".lib" not in body and ".include" not in body
    assert ".param vdd" not in body
    assert "XIP" in body and "wrdata array.txt" in body
