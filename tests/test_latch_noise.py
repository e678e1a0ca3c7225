import math
import os

import numpy as np
import pytest

from etaprint import latch_noise, offset_finder
from etaprint.latch_noise import GateSpectrum, NoiseError
from etaprint.offset_finder import OffsetError

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = np.logspace(4, 11, 7 * 50 + 1)
TAU = 80e-12


def case(name):
    return os.path.join(CASES, name)


def schematic_cell():
    return offset_finder.schematic(["spice/id_cell.spice"])


# integration on known densities

def test_flat_density_gives_its_bandwidth():
    rms = latch_noise.band_rms(FREQUENCY, np.full(FREQUENCY.size, 20e-9), 2.9e5, 3.1e9)
    assert rms == pytest.approx(20e-9 * math.sqrt(3.1e9 - 2.9e5), rel=1e-9)


def test_one_over_f_density_gives_a_logarithm():
    power = 1e-12
    rms = latch_noise.band_rms(FREQUENCY, np.sqrt(power / FREQUENCY), 2.9e5, 3.1e9)
    assert rms == pytest.approx(math.sqrt(power * math.log(3.1e9 / 2.9e5)), rel=1e-9)


def test_density_rising_with_frequency_gives_a_cube():
    rms = latch_noise.band_rms(FREQUENCY, 1e-17 * FREQUENCY, 2.9e5, 3.1e9)
    assert rms == pytest.approx(1e-17 * math.sqrt((3.1e9 ** 3 - 2.9e5 ** 3) / 3), rel=1e-9)


def test_latch_sees_both_gates_up_to_the_band_end():
    gate, both, upper = latch_noise.integrated_noise(FREQUENCY, np.full(FREQUENCY.size, 20e-9), 3.125e9)
    assert upper == pytest.approx(3.125e9)
    assert gate == pytest.approx(20e-9 * math.sqrt(3.125e9 - 1 / 3.5e-6), rel=1e-9)
    assert both == pytest.approx(math.sqrt(2) * gate, rel=1e-12)
    assert latch_noise.both_gates(1e-3) == pytest.approx(1.41421356e-3)


@pytest.mark.parametrize("lower, upper", [(3.1e9, 2.9e5), (1e6, 1e6), (0.0, 1e6), (-1e6, 1e6), (math.nan, 1e6)])
def test_empty_or_reversed_band_fails(lower, upper):
    with pytest.raises(NoiseError, match="empty or reversed"):
        latch_noise.band_rms(FREQUENCY, np.full(FREQUENCY.size, 20e-9), lower, upper)


@pytest.mark.parametrize("lower, upper", [(1e3, 1e9), (1e6, 1e12)])
def test_band_beyond_the_spectrum_fails(lower, upper):
    with pytest.raises(NoiseError, match="reaches outside the spectrum"):
        latch_noise.band_rms(FREQUENCY, np.full(FREQUENCY.size, 20e-9), lower, upper)


@pytest.mark.parametrize("tau", [0.0, -80e-12, math.nan, math.inf])
def test_time_constant_without_a_bandwidth_fails(tau):
    with pytest.raises(NoiseError, match="no noise bandwidth"):
        latch_noise.noise_bandwidth(tau)


def test_density_with_a_nan_or_a_zero_fails():
    density = np.full(FREQUENCY.size, 20e-9)
    density[10] = math.nan
    with pytest.raises(NoiseError, match="not finite"):
        latch_noise.band_rms(FREQUENCY, density, 1e5, 1e9)
    density[10] = 0.0
    with pytest.raises(NoiseError, match="not positive"):
        latch_noise.band_rms(FREQUENCY, density, 1e5, 1e9)


def test_frequencies_out_of_order_fail():
    with pytest.raises(NoiseError, match="do not increase"):
        latch_noise.band_rms(FREQUENCY[::-1], np.full(FREQUENCY.size, 20e-9), 1e5, 1e9)


# noise output of ngspice

def test_spectrum_is_read():
    frequency, density, output = latch_noise.read_spectrum(case("noise_spectrum_good.txt"))
    assert frequency.size == density.size == output.size == 6
    assert frequency[0] == pytest.approx(1e5)
    assert output[0] / density[0] == pytest.approx(15.19, rel=1e-3)


@pytest.mark.parametrize("name, message", [
    ("noise_spectrum_empty.txt", "does not start with a header"),
    ("noise_spectrum_header_only.txt", "holds 0 rows"),
    ("noise_spectrum_truncated.txt", "line 7 has 2 fields.*cut short"),
    ("noise_spectrum_nan.txt", "not finite"),
    ("noise_spectrum_missing.txt", "cannot read"),
])
def test_missing_or_garbled_spectrum_fails(name, message):
    with pytest.raises(NoiseError, match=message):
        latch_noise.read_spectrum(case(name))


def test_spectrum_that_stops_below_the_band_fails():
    frequency, density, _ = latch_noise.read_spectrum(case("noise_spectrum_good.txt"))
    with pytest.raises(NoiseError, match="reaches outside the spectrum"):
        latch_noise.integrated_noise(frequency, density, latch_noise.noise_bandwidth(TAU))


@pytest.mark.parametrize("log, message", [
    ("onoise_total = 1.0e-03\n", "prints v\\(xgate.q\\) 0 times"),
    ("v(xgate.q) = 6.1e-01\nv(xgate.q) = 6.2e-01\n", "2 times"),
    ("v(xgate.q) = nan\n", "not a number"),
    ("v(xgate.q) = -nan\n", "not a number"),
])
def test_logged_value_must_be_one_number(log, message):
    with pytest.raises(NoiseError, match=message):
        latch_noise.logged_value(log, "v(xgate.q)")


def spectrum(total_scale=1.0, slope=-15.0):
    density = np.full(FREQUENCY.size, 20e-9)
    output = 15.0 * density
    total = latch_noise.band_rms(FREQUENCY, output, FREQUENCY[0], FREQUENCY[-1])
    return GateSpectrum(0.6, slope, FREQUENCY, density, output, total * total_scale)


def test_consistent_spectrum_passes_its_checks():
    latch_noise.check_spectrum(spectrum())


@pytest.mark.parametrize("scale", [2.0, 0.5, math.sqrt(2), math.nan])
def test_spectrum_that_misses_ngspice_total_fails(scale):
    with pytest.raises(NoiseError, match="ngspice's total"):
        latch_noise.check_spectrum(spectrum(total_scale=scale))


def test_gain_that_misses_the_dc_slope_fails():
    with pytest.raises(NoiseError, match="slope at the trip point"):
        latch_noise.check_spectrum(spectrum(slope=-12.0))


# trip point

def inverting_gate(sweep, trip, gain):
    return np.clip(trip - gain * (sweep - trip), 0.0, 1.2)


def test_trip_point_and_slope_of_a_known_gate():
    sweep = np.linspace(0, 1.2, 1201)
    trip, slope = latch_noise.trip_point(sweep, inverting_gate(sweep, 0.61234, 15.0))
    assert trip == pytest.approx(0.61234, abs=1e-9)
    assert slope == pytest.approx(-15.0, rel=1e-6)


def test_gate_that_never_or_twice_meets_its_input_fails():
    sweep = np.linspace(0, 1.2, 1201)
    with pytest.raises(NoiseError, match="crosses its input 0 times"):
        latch_noise.trip_point(sweep, np.full(sweep.size, 1.3))
    with pytest.raises(NoiseError, match="crosses its input 2 times"):
        latch_noise.trip_point(sweep, 3 * np.abs(sweep - 0.6))


def test_sweep_reaches_past_the_band_in_whole_decades():
    assert latch_noise.sweep_limits(1 / 3.5e-6, 3.03e9) == (1e5, 1e10)
    assert latch_noise.sweep_limits(1e5, 1e10) == (1e4, 1e11)


# opened gate

def test_schematic_gate_is_opened_at_the_pair_and_switch_on_the_q_side():
    netlist = schematic_cell() + offset_finder.schematic(offset_finder.CELL_FILES[1:])
    text, ports, devices = latch_noise.open_gate(netlist)
    assert devices == ["xmn1", "xmp1"]
    assert ports == ["rst", "rwl", "bl", "blb", "vddi", "vss", "qb_in"]
    cell = offset_finder.Netlist(text).subcircuits
    assert list(cell) == ["gate_cell"]
    gates = {device.name: device.gate for device in cell["gate_cell"].devices}
    assert gates["xmn1"] == gates["xmp1"] == "qb_in"
    assert gates["xms2"] == "qb" and gates["xmn2"] == gates["xmp3"] == "q"


def test_extracted_gate_is_found_by_connectivity():
    with open(case("noise_flat_cell.spice")) as handle:
        text, ports, devices = latch_noise.open_gate(handle.read())
    assert devices == ["x4", "x7"]
    assert ports[-1] == "qb_in"
    gates = {device.name: device.gate for device in offset_finder.Netlist(text).subcircuits["gate_cell"].devices}
    assert [name for name, gate in gates.items() if gate == "qb"] == ["x11"]


def test_release_bench_gets_the_cell_and_its_drivers_alone():
    netlist = offset_finder.schematic() + offset_finder.schematic(["spice/id_array.spice", "spice/power_header.spice"])
    kept = offset_finder.Netlist(latch_noise.release_cells(netlist)).subcircuits
    assert sorted(kept) == ["column_buffer", "id_cell", "reset_driver", "row_driver"]


def test_netlist_without_the_cell_fails():
    with pytest.raises(NoiseError, match="0 subcircuits with the ports of the unit cell"):
        latch_noise.open_gate(offset_finder.schematic(offset_finder.CELL_FILES[1:]))


def test_common_centroid_gate_is_opened_at_both_fingers():
    netlist = offset_finder.schematic(["spice/id_cell_cc.spice"] + offset_finder.CELL_FILES[1:])
    text, ports, devices = latch_noise.open_gate(netlist)
    gates = {device.name: device.gate for device in offset_finder.Netlist(text).subcircuits["gate_cell"].devices}
    assert gates["xmn1a"] == gates["xmn1b"] == gates["xmp1"] == "qb_in"
    assert gates["xmn2a"] == gates["xmn2b"] == "q"


def test_netlist_with_two_cells_fails():
    netlist = schematic_cell() + offset_finder.schematic(["spice/id_cell_cc.spice"])
    with pytest.raises(NoiseError, match="2 subcircuits with the ports of the unit cell"):
        latch_noise.open_gate(netlist)


def test_cell_without_its_gate_fails():
    with pytest.raises(OffsetError, match="needs exactly one of each"):
        latch_noise.open_gate(schematic_cell().replace("XMN1 Q QB VSS", "XMN1 Q RST VSS"))


def test_cell_that_already_has_the_input_net_fails():
    with pytest.raises(NoiseError, match="already has a net qb_in"):
        latch_noise.open_gate(schematic_cell().replace("XMA1 BL RWL RQ", "XMA1 BL RWL QB_IN"))


def test_port_that_the_bench_does_not_know_fails():
    with pytest.raises(NoiseError, match="ports vref"):
        latch_noise.gate_deck("x", ".param vdd=1.2", ["rst", "vref"], 0.6, [])


# command

def test_missing_signoff_variables_fail(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert latch_noise.main() == 1
    assert "needs SIGNOFF_DIR" in capsys.readouterr().err


def test_command_without_the_cell_fails(monkeypatch, tmp_path, capsys):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(offset_finder.header("tt"))
    netlist.write_text(offset_finder.schematic(offset_finder.CELL_FILES[1:]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert latch_noise.main() == 1
    assert "latch noise failed: the netlist defines 0 subcircuits with the ports of the unit cell" in capsys.readouterr().err


# one short simulation: the schematic gate at tt, without the release runs

def test_schematic_gate_at_its_trip_point(tmp_path):
    text, ports, _ = latch_noise.open_gate(schematic_cell())
    gate = latch_noise.gate_spectrum(str(tmp_path), offset_finder.header("tt"), text, ports, 1 / 3.5e-6, 3e9)
    latch_noise.check_spectrum(gate)
    assert 0.45 < gate.trip_v < 0.75
    assert 5 < gate.gain[0] < 50
    rms = latch_noise.band_rms(gate.frequency, gate.density, 1 / 3.5e-6, 3e9)
    assert 0.2e-3 < rms < 5e-3


# band end at the open gate's unity-gain frequency

def single_pole(dc_gain, pole):
    return dc_gain / np.sqrt(1 + (FREQUENCY / pole) ** 2)


@pytest.mark.parametrize("dc_gain, pole", [(10.0, 2e8), (4.0, 5e8)])
def test_unity_gain_of_a_single_pole(dc_gain, pole):
    expected = pole * math.sqrt(dc_gain ** 2 - 1)
    assert latch_noise.unity_gain(FREQUENCY, single_pole(dc_gain, pole)) == pytest.approx(expected, rel=2e-3)


def test_unity_gain_moves_with_the_gain():
    low = latch_noise.unity_gain(FREQUENCY, single_pole(5.0, 2e8))
    high = latch_noise.unity_gain(FREQUENCY, single_pole(10.0, 2e8))
    assert high / low == pytest.approx(math.sqrt(99 / 24), rel=2e-3)


@pytest.mark.parametrize("gain", [np.full(FREQUENCY.size, 0.5), np.full(FREQUENCY.size, 3.0),
                                  np.full(FREQUENCY.size, math.nan)])
def test_gain_without_a_crossing_fails(gain):
    with pytest.raises(NoiseError, match="gain"):
        latch_noise.unity_gain(FREQUENCY, gain)
