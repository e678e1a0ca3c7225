import importlib.util
import os
import re

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(__file__))
spec = importlib.util.spec_from_file_location("id_array", os.path.join(ROOT, "layout", "id_array.py"))
id_array = importlib.util.module_from_spec(spec)
spec.loader.exec_module(id_array)


def schematic_devices(path):
    with open(os.path.join(ROOT, path)) as handle:
        return {line.split()[0] for line in handle if re.match(r"X\S+ .* sg13_lv_[np]mos ", line)}


def expected(variant):
    devices = schematic_devices("spice/id_cell.spice")
    if variant == "id_array_cc":
        # the common-centroid cell splits each pair device into fingers A and B
        devices = (devices - {"XMN1", "XMN2"}) | {"XMN1A", "XMN1B", "XMN2A", "XMN2B"}
    return devices


@pytest.mark.parametrize("variant", ["id_array", "id_array_cc"])
def test_every_core_cell_has_every_device(variant):
    positions = id_array.device_positions(variant)
    assert sorted(positions) == [(row, column) for row in range(8) for column in range(16)]
    for devices in positions.values():
        assert set(devices) == expected(variant)


@pytest.mark.parametrize("variant", ["id_array", "id_array_cc"])
def test_positions_are_drawn_gates(variant):
    plan = id_array.plan_of(variant)
    layout = db.Layout()
    layout.dbu = 0.001
    top = id_array.draw_array(layout, plan)
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
    gates = region(id_array.GATPOLY) & region(id_array.ACTIV)
    # a 40 nm square about each position must lie wholly on a gate
    squares = db.Region()
    for devices in id_array.device_positions(variant).values():
        for x, y in devices.values():
            point = db.Point(round(x * 1000), round(y * 1000))
            squares.insert(db.Box(point, point).enlarged(20, 20))
    assert squares.count() == 128 * len(expected(variant))
    assert (squares - gates).is_empty()


def test_symmetric_lever_arm_alternates_with_the_mirrored_columns():
    arms = id_array.lever_arms("id_array")
    for row in range(8):
        for column in range(16):
            x, y = arms[row, column]
            # core column 0 is grid column 1, which is mirrored, so XMN1 lies to the right of XMN2 there
            assert x == pytest.approx(0.57 if column % 2 == 0 else -0.57, abs=1e-6)
            assert y == pytest.approx(0, abs=1e-6)
            if column < 15:
                assert arms[row, column + 1][0] == pytest.approx(-x, abs=1e-6)


def test_common_centroid_lever_arm_is_zero():
    for x, y in id_array.lever_arms("id_array_cc").values():
        assert abs(x) < 1e-3 and abs(y) < 1e-3


def test_pair_fingers_sit_at_mirror_positions():
    devices = id_array.device_positions("id_array_cc")[3, 4]
    (x1a, y1a), (x1b, y1b) = devices["XMN1A"], devices["XMN1B"]
    (x2a, y2a), (x2b, y2b) = devices["XMN2A"], devices["XMN2B"]
    assert y1a == y2a and y1b == y2b and y1a != y1b
    assert x1a == x2b and x1b == x2a and x1a != x1b


def test_unknown_variant_fails():
    with pytest.raises(KeyError):
        id_array.device_positions("id_array_abba")
