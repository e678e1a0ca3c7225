import os

import pytest

from etaprint.waveforms import WaveformError, read

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_good_table_is_read_by_node_name():
    waves = read(case("table_good.txt"))
    assert list(waves.time) == pytest.approx([0.0, 1e-9, 2e-9])
    assert list(waves["a"]) == pytest.approx([0.0, 0.6, 1.2])
    assert list(waves["v(b)"]) == pytest.approx([1.2, 1.1, 1.0])
    assert "b" in waves and "c" not in waves


def test_unknown_node_is_an_error():
    with pytest.raises(WaveformError, match="not in the table"):
        read(case("table_good.txt"))["c"]


@pytest.mark.parametrize("name, message", [
    ("table_garbled.txt", "not a number"),
    ("table_short_row.txt", "fields"),
    ("table_no_header.txt", "header"),
    ("table_time_stalls.txt", "does not increase"),
    ("no_such_table.txt", "cannot read"),
])
def test_bad_table_fails_with_its_reason(name, message):
    with pytest.raises(WaveformError, match=message):
        read(case(name))
