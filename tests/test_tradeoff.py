import numpy as np
import pytest

from etaprint import tradeoff
from etaprint.netlist import Device


def die(ones):
    bits = np.zeros((tradeoff.ROWS, tradeoff.COLUMNS), dtype=bool)
    bits.flat[:ones] = True
    return bits


def test_balance_known_dies():
    found = tradeoff.balance([die(64), die(32), die(96)])
    assert found["ones_mean"] == pytest.approx(0.5)
    assert found["ones_standard_error"] == pytest.approx(0.25 / np.sqrt(3))
    # 32, 32 and 64 bits apart
    assert found["hamming_mean"] == pytest.approx(128 / 3)
    assert found["column_means"][0] == pytest.approx(np.mean([die(64), die(32), die(96)], axis=(0, 1))[0])


def test_balance_needs_two_dies():
    with pytest.raises(tradeoff.TradeError):
        tradeoff.balance([die(64)])


def test_column_trend_sign():
    assert tradeoff.column_trend([0.4 + 0.01 * c for c in range(16)]) == pytest.approx(0.01)
    assert tradeoff.column_trend([0.6 - 0.01 * c for c in range(16)]) == pytest.approx(-0.01)


def test_flip_fraction_and_shapes():
    assert tradeoff.flip_fraction(die(10), die(20)) == pytest.approx(10 / 128)
    with pytest.raises(tradeoff.TradeError):
        tradeoff.flip_fraction(die(10), np.zeros(5, dtype=bool))


def test_parse_bits_refuses_garbled_text():
    assert tradeoff.parse_bits("1" * 128, "x").all()
    with pytest.raises(tradeoff.TradeError):
        tradeoff.parse_bits("1" * 127, "x")
    with pytest.raises(tradeoff.TradeError):
        tradeoff.parse_bits("2" * 128, "x")


def placement(q_x, qb_x, fingers=False):
    devices = {name: (0.0, 0.0) for name in tradeoff.ROLES}
    if fingers:
        del devices["xmn1"], devices["xmn2"]
        devices.update({"xmn1a": (q_x - 1.0, 0.0), "xmn1b": (q_x + 1.0, 0.0),
                        "xmn2a": (qb_x - 2.0, 0.0), "xmn2b": (qb_x + 2.0, 0.0)})
    else:
        devices.update({"xmn1": (q_x, 0.0), "xmn2": (qb_x, 0.0)})
    return devices


def test_lever_arm_from_placement_mirrored_and_fingers():
    placed = {(row, column): placement(-0.3, 0.3) if column % 2 == 0 else placement(0.3, -0.3)
              for row in range(tradeoff.ROWS) for column in range(tradeoff.COLUMNS)}
    arms = tradeoff.lever_arms(tradeoff.role_positions(placed))
    assert arms[0, 0] == pytest.approx((-0.6, 0.0))
    assert arms[0, 1] == pytest.approx((0.6, 0.0))
    placed = {key: placement(1.5, 1.5, fingers=True) for key in placed}
    arms = tradeoff.lever_arms(tradeoff.role_positions(placed))
    assert arms[3, 7] == pytest.approx((0.0, 0.0))


def test_role_positions_refuse_a_missing_or_unknown_device():
    placed = {(row, column): placement(0.0, 0.0) for row in range(tradeoff.ROWS) for column in range(tradeoff.COLUMNS)}
    del placed[0, 0]["xmp2"]
    with pytest.raises(tradeoff.TradeError):
        tradeoff.role_positions(placed)
    placed[0, 0]["xmp2"] = (0.0, 0.0)
    placed[0, 0]["xmz9"] = (0.0, 0.0)
    with pytest.raises(tradeoff.TradeError):
        tradeoff.role_positions(placed)


class FakeCell:
    key, q, qb = "xr0c0", "xr0c0_q", "xr0c0_qb"


def mos(name, drain, gate, source, kind="nmos"):
    return Device(name, [drain, gate, source, "0" if kind == "nmos" else "vddi"], f"sg13_lv_{kind}", {})


def test_device_role_by_connectivity_in_both_diffusion_orders():
    cell = FakeCell()
    devices = [mos("x1", "xr0c0_q", "xr0c0_qb", "0"), mos("x2", "0", "xr0c0_q", "xr0c0_qb"),
               mos("x3", "xr0c0_rq", "xr0c0_q", "0"), mos("x4", "bl0", "rwl0", "xr0c0_rq"),
               mos("x5", "xr0c0_pq", "xr0c0_qb", "vddi", "pmos")]
    groups = {"x1": "pair", "x2": "pair", "x3": "read", "x4": "read", "x5": "cross_pmos"}
    roles = [tradeoff.device_role(device, cell, groups, devices) for device in devices]
    assert roles == [("pair", "q"), ("pair", "qb"), ("sense", "q"), ("access", "q"), ("cross_pmos", "q")]


def test_systematic_picks_the_worst_of_each_kind_in_both_orders():
    flat = {f"xr{row}c{column}": 0.0 for row in range(tradeoff.ROWS) for column in range(tradeoff.COLUMNS)}
    flat["xr3c4"], flat["xr4c5"] = 0.2, -0.5
    flat["xr0c3"], flat["xr7c15"] = 1.5, -0.9
    assert tradeoff.systematic(flat) == (0.5, 1.5)
    flat["xr3c4"], flat["xr4c5"] = -0.5, 0.2
    flat["xr0c3"], flat["xr7c15"] = -0.9, 1.5
    assert tradeoff.systematic(flat) == (0.5, 1.5)
