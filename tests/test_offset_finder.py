import argparse
import math
import os
import re

import numpy as np
import pytest

from etaprint import bench_copy, bisection, memory_run, netlist, ngspice_session, offset_finder
from etaprint.netlist import OffsetError
from etaprint.waveforms import Waveforms

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIPHERY = bench_copy.CELL_FILES[1:]
CC_CELL = "spice/id_cell_cc.spice"
CC_ARRAY = "spice/id_array_cc.spice"
PAIR_FINGERS = ("xmn1a", "xmn1b", "xmn2a", "xmn2b")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def cell_subcircuit(text, name="id_cell"):
    return netlist.Netlist(text).subcircuits[name]


def cc_cell_text(swapped):
    """The two-finger cell, with drain and source of XMN1B the other way round if swapped."""
    text = bench_copy.schematic([CC_CELL])
    if swapped:
        assert text.count("XMN1B Q QB VSS VSS") == 1
        text = text.replace("XMN1B Q QB VSS VSS", "XMN1B VSS QB Q VSS")
    return text


def with_inserted_source(volts):
    """The schematic with a known series offset at the gates of the NOR gate that drives QB.

    Positive volts push QB down, so the cell leans to 1 and its offset rises by volts.
    """
    cell = netlist.with_series_source(bench_copy.schematic(["spice/id_cell.spice"]), "id_cell", "qb", "q", volts)
    return cell + bench_copy.schematic(PERIPHERY)


def known_offsets(offsets):
    calls = []

    def decide(values):
        calls.append(dict(values))
        return {key: values[key] < offsets[key] for key in values}

    return decide, calls


# connectivity

def test_schematic_cell_gives_the_pair_and_switch_on_the_q_side():
    cell = cell_subcircuit(bench_copy.schematic(["spice/id_cell.spice"]))
    [(prefix, nmos, pmos, groups)] = netlist.cells_in(cell)
    assert prefix == ""
    assert (nmos.name, pmos.name) == ("xmn1", "xmp1")
    assert groups["xmn1"] == groups["xmn2"] == "pair"
    assert groups["xmr1"] == groups["xmr2"] == "reset_nmos"
    assert groups["xmp1"] == groups["xmp3"] == "cross_pmos"
    assert groups["xmp2"] == groups["xmp4"] == "reset_pmos"
    assert {groups[name] for name in ("xma1", "xms1", "xma2", "xms2")} == {"read"}


def test_flat_netlist_with_unordered_diffusions_gives_every_cell():
    flat = netlist.Netlist(case("offset_flat_array.spice"))
    found = {prefix: (nmos.name, pmos.name) for prefix, nmos, pmos, _ in
             netlist.cells_in(flat.subcircuits["id_array"])}
    assert found == {"xr0c0_": ("x0", "x4"), "xr0c1_": ("x12", "x16"), "xdt0_": ("x24", "x28")}


def test_flat_copy_gets_a_source_per_cell_and_a_parameter_per_core_cell():
    top = "XARRAY rst rwl0 bl0 bl1 blb0 blb1 vddi 0 id_array\n"
    copy = bench_copy.BenchCopy(case("offset_flat_array.spice"), top)
    text = copy.text().lower()
    assert [cell.key for cell in copy.selected] == ["xr0c0", "xr0c1"]
    assert "vtest_xr0c0 xr0c0_qb_test xr0c0_qb dc {offset_xr0c0}" in text
    assert "vtest_xdt0 xdt0_qb_test xdt0_qb dc {0}" in text
    assert "x0 vss xr0c0_qb_test xr0c0_q vss" in text
    assert "x4 vddi xr0c0_qb_test xr0c0_pq vddi" in text
    assert "x1 xr0c0_qb xr0c0_q vss vss" in text
    assert copy.selected[0].probe("q") == "xarray.xr0c0_q"


def test_hierarchical_copy_passes_each_core_cell_its_own_value():
    netlist = bench_copy.schematic(bench_copy.CELL_FILES + [bench_copy.ARRAY_LEVEL])
    copy = bench_copy.BenchCopy(netlist, bench_copy.array_top())
    text = copy.text().lower()
    assert len(copy.selected) == 128 and len(copy.cells) == 180
    assert ".subckt id_cell rst rwl bl blb vddi vss offset_test=0" in text
    assert "vtest qb_test qb dc {offset_test}" in text
    assert "xr7c15 rst rwl7 bl15 blb15 vddi vss id_cell offset_test={offset_xr7c15}" in text
    assert "xdt0 vddi vss bl0 blb0 vddi vss id_cell\n" in text
    assert copy.selected[0].probe("qb") == "xarray.xr0c0.qb"


def test_missing_nmos_fails_clearly():
    with pytest.raises(OffsetError, match=r"found 0 QB-gated nMOS with a diffusion on Q \(none\)"):
        netlist.cells_in(cell_subcircuit(case("offset_cell_missing_nmos.spice")))


def test_doubled_pmos_on_the_same_nets_is_one_input():
    [(_, nmos, pmos, _)] = netlist.cells_in(cell_subcircuit(case("offset_cell_doubled_pmos.spice")))
    assert nmos.name == "xmn1"
    assert [device.name for device in pmos.fingers] == ["xmp1", "xmp1b"]


def test_second_pmos_on_other_diffusions_fails_clearly():
    with pytest.raises(OffsetError, match=r"2 QB-gated pMOS in the pull-up of Q \(xmp1, xmp1b\)"):
        netlist.cells_in(cell_subcircuit(case("offset_cell_bypass_pmos.spice")))


# two-finger pair

@pytest.mark.parametrize("swapped", [False, True])
def test_pair_fingers_are_one_input_in_either_diffusion_order(swapped):
    [(prefix, nmos, pmos, groups)] = netlist.cells_in(cell_subcircuit(cc_cell_text(swapped), "id_cell_cc"))
    assert prefix == ""
    assert [device.name for device in nmos.fingers] == ["xmn1a", "xmn1b"]
    assert nmos.name == "xmn1a+xmn1b" and pmos.name == "xmp1"
    assert {groups[name] for name in PAIR_FINGERS} == {"pair"}
    assert groups["xmp1"] == groups["xmp3"] == "cross_pmos"
    assert groups["xmp2"] == groups["xmp4"] == "reset_pmos"
    assert groups["xmr1"] == groups["xmr2"] == "reset_nmos"
    assert len(groups) == 14


@pytest.mark.parametrize("swapped", [False, True])
def test_series_source_reaches_both_fingers(swapped):
    text = netlist.with_series_source(cc_cell_text(swapped), "id_cell_cc", "q", "qb", 0.002).lower()
    first = "xmn1b vss qb_series q vss" if swapped else "xmn1b q qb_series vss vss"
    assert "xmn1a q qb_series vss vss" in text and first in text
    assert "xmp1 pq qb_series vddi vddi" in text
    assert "xmn2a qb q vss vss" in text and "xmn2b qb q vss vss" in text


def test_pair_fingers_on_different_sources_fail_clearly():
    with pytest.raises(OffsetError, match=r"found 2 QB-gated nMOS with a diffusion on Q \(xmn1a, xmn1b\)"):
        netlist.cells_in(cell_subcircuit(case("offset_cell_cc_fingers_apart.spice"), "id_cell_cc"))


def test_extracted_fingers_in_either_order_share_the_test_source():
    top = "XARRAY rst rwl0 bl0 bl1 blb0 blb1 vddi 0 id_array_cc\n"
    copy = bench_copy.BenchCopy(case("offset_flat_array_cc.spice"), top)
    text = copy.text().lower()
    assert [cell.key for cell in copy.selected] == ["xr0c0", "xr0c1"]
    assert [cell.nmos.name for cell in copy.selected] == ["x0+x1", "x12+x13"]
    assert "x0 xr0c0_q xr0c0_qb_test vss vss" in text and "x1 vss xr0c0_qb_test xr0c0_q vss" in text
    assert "x13 vss xr0c1_qb_test xr0c1_q vss" in text and "x6 vddi xr0c0_qb_test xr0c0_pq vddi" in text
    assert "x2 xr0c0_qb xr0c0_q vss vss" in text and "x14 vss xr0c1_q xr0c1_qb vss" in text
    for cell, names in zip(copy.selected, (["x0", "x1", "x2", "x3"], ["x12", "x13", "x14", "x15"])):
        assert [name for name, group in cell.groups.items() if group == "pair"] == names


def test_hierarchical_cc_copy_rewires_both_fingers():
    netlist = bench_copy.schematic([CC_CELL] + PERIPHERY + [CC_ARRAY])
    copy = bench_copy.BenchCopy(netlist, bench_copy.array_top(bench_copy.array_name(CC_ARRAY)))
    text = copy.text().lower()
    assert len(copy.selected) == 128 and len(copy.cells) == 180
    assert "xmn1a q qb_test vss vss" in text and "xmn1b q qb_test vss vss" in text
    assert "xmn2a qb q vss vss" in text and "xmn2b qb q vss vss" in text
    assert "xr7c15 rst rwl7 bl15 blb15 vddi vss id_cell_cc offset_test={offset_xr7c15}" in text


def test_pair_alone_leaves_every_pair_finger_drawn(tmp_path):
    netlist = bench_copy.schematic([CC_CELL] + PERIPHERY + [CC_ARRAY])
    bench = ngspice_session.Bench(str(tmp_path), bench_copy.header("tt", seed=1), netlist, single=False,
                                keep=("pair",), top=bench_copy.array_top("id_array_cc"))
    touched = {line.split("@n.")[1].split("[")[0] for line in bench.alters()}
    names = {path.split(".")[-2] for path in touched}
    assert names == {"xmr1", "xmr2", "xmp1", "xmp2", "xmp3", "xmp4", "xma1", "xms1", "xma2", "xms2"}
    assert len(touched) == 180 * 10


def test_array_file_names_its_subcircuit():
    assert bench_copy.array_name(CC_ARRAY) == "id_array_cc"
    assert bench_copy.single_top(CC_ARRAY).startswith("XR0C0 rst rwl0 bl0 blb0 vddi 0 id_cell_cc\n")
    with pytest.raises(OffsetError, match="defines 0 subcircuits"):
        bench_copy.array_name(os.path.join(CASES, "offset_table_tt.txt"))


def test_netlist_without_cells_fails():
    with pytest.raises(OffsetError, match="no subcircuit holds nodes Q and QB"):
        bench_copy.BenchCopy(bench_copy.schematic(PERIPHERY), "XRESET a b c d reset_driver\n")


def test_series_source_goes_on_the_other_gate():
    text = with_inserted_source(0.005).lower()
    assert "xmn2 qb q_series vss vss" in text and "xmp3 pqb q_series vddi vddi" in text
    assert "xmn1 q qb vss vss" in text and "xms1 rq q vss vss" in text
    assert "vseries q_series q dc 0.005" in text


def test_unclosed_subcircuit_fails():
    with pytest.raises(OffsetError, match="has no .ends"):
        netlist.Netlist(".subckt id_cell a b\nXMN1 a b 0 0 sg13_lv_nmos w=1u l=1u\n")


# bisection

@pytest.mark.parametrize("truth", [{"a": 0.0123, "b": -0.0456}, {"a": -0.0456, "b": 0.0123}])
def test_bisection_finds_known_offsets_with_their_signs(truth):
    decide, calls = known_offsets(truth)
    found = bisection.bisect(decide, ["a", "b"], span=0.128, resolution=1e-4)
    for key, volts in truth.items():
        assert found[key].value == pytest.approx(volts, abs=5e-5)
        assert found[key].high - found[key].low <= 1e-4
    assert len(calls) == 1 + math.ceil(math.log2(0.128 / 1e-4))


def test_bisection_around_a_centre():
    decide, _ = known_offsets({"a": 0.0211})
    found = bisection.bisect(decide, ["a"], centre={"a": 0.02}, span=0.004, resolution=1e-6)
    assert found["a"].value == pytest.approx(0.0211, abs=1e-6)


def test_offset_at_the_edge_of_the_span_is_confirmed_once():
    decide, calls = known_offsets({"a": 0.1279999, "b": 0.001})
    found = bisection.bisect(decide, ["a", "b"], span=0.128, resolution=1e-4)
    assert found["a"].value == pytest.approx(0.128, abs=1e-4)
    assert len(calls) == 2 + math.ceil(math.log2(0.128 / 1e-4))


@pytest.mark.parametrize("outside", [0.2, -0.2])
def test_bisection_that_never_brackets_fails(outside):
    decide, _ = known_offsets({"a": 0.01, "b": outside})
    with pytest.raises(OffsetError, match="never brackets b"):
        bisection.bisect(decide, ["a", "b"], span=0.128, resolution=1e-4)


@pytest.mark.parametrize("outside", [0.2, -0.2])
def test_open_ended_bisection_keeps_the_side_of_a_far_cell(outside):
    decide, calls = known_offsets({"a": 0.01, "b": outside})
    found = bisection.bisect(decide, ["a", "b"], span=0.032, resolution=1e-3, open_ends=True)
    assert found["a"].value == pytest.approx(0.01, abs=5e-4)
    assert found["b"].value == math.copysign(math.inf, outside)
    assert len(calls) == 1 + 5


def test_bisection_from_known_first_decisions_saves_one_release():
    truth = {"a": 0.0123, "b": -0.0456}
    decide, calls = known_offsets(truth)
    first = {key: 0.0 < volts for key, volts in truth.items()}
    found = bisection.bisect(decide, ["a", "b"], span=0.128, resolution=1e-4, first=first)
    for key, volts in truth.items():
        assert found[key].value == pytest.approx(volts, abs=5e-5)
    assert len(calls) == math.ceil(math.log2(0.128 / 1e-4))


def test_first_decisions_for_other_cells_fail():
    decide, _ = known_offsets({"a": 0.01, "b": 0.02})
    with pytest.raises(OffsetError, match="do not cover"):
        bisection.bisect(decide, ["a", "b"], span=0.128, resolution=1e-4, first={"a": True})


def test_garbled_offset_table_fails():
    with pytest.raises(OffsetError, match="line 3 is not a cell"):
        bisection.read_offsets(os.path.join(CASES, "offset_table_garbled.txt"))


def test_missing_offset_table_fails(tmp_path):
    with pytest.raises(OffsetError, match="cannot read"):
        bisection.read_offsets(str(tmp_path / "absent.txt"))


# one cell in simulation, without mismatch

@pytest.fixture(scope="module")
def systematic(tmp_path_factory):
    bench = ngspice_session.Bench(str(tmp_path_factory.mktemp("systematic")), bench_copy.header("tt"),
                                bench_copy.schematic(), single=True)
    return bisection.find(bench, span=0.005, resolution=1e-5)["xr0c0"].value


def test_session_finds_the_offset_of_separate_runs(systematic, tmp_path):
    bench = ngspice_session.Bench(str(tmp_path), bench_copy.header("tt"), with_inserted_source(0.005), single=True)
    with ngspice_session.Session(bench) as session:
        found = bisection.bisect(session.decide, ["xr0c0"], span=0.008, resolution=2.5e-4)["xr0c0"]
    assert found.low <= systematic + 0.005 <= found.high + 5e-4
    assert bench.runs == 6


def test_plain_copy_has_no_test_source():
    plain = bench_copy.BenchCopy(bench_copy.schematic(), bench_copy.single_top(), plain=True)
    assert "vtest" not in plain.text().lower()
    assert [cell.key for cell in plain.selected] == ["xr0c0"]


@pytest.mark.parametrize("inserted_mv", [5, -5, 20, -20])
def test_inserted_offset_comes_back_within_ten_percent(inserted_mv, systematic, tmp_path):
    bench = ngspice_session.Bench(str(tmp_path), bench_copy.header("tt"), with_inserted_source(inserted_mv * 1e-3),
                                single=True)
    found = bisection.find(bench, span=0.032, resolution=5e-5)["xr0c0"].value
    assert (found - systematic) * 1e3 == pytest.approx(inserted_mv, rel=0.1)


@pytest.fixture(scope="module")
def cc_systematic(tmp_path_factory):
    bench = ngspice_session.Bench(str(tmp_path_factory.mktemp("cc_systematic")), bench_copy.header("tt"),
                                bench_copy.schematic([CC_CELL] + PERIPHERY), single=True,
                                top=bench_copy.single_top(CC_ARRAY))
    return bisection.find(bench, span=0.005, resolution=1e-5)["xr0c0"].value


@pytest.mark.parametrize("inserted_mv", [10, -10])
def test_offset_inserted_at_both_fingers_comes_back_within_ten_percent(inserted_mv, cc_systematic, tmp_path):
    text = netlist.with_series_source(bench_copy.schematic([CC_CELL]), "id_cell_cc", "qb", "q",
                                            inserted_mv * 1e-3)
    bench = ngspice_session.Bench(str(tmp_path), bench_copy.header("tt"), text + bench_copy.schematic(PERIPHERY),
                                single=True, top=bench_copy.single_top(CC_ARRAY))
    found = bisection.find(bench, span=0.032, resolution=5e-5)["xr0c0"].value
    assert (found - cc_systematic) * 1e3 == pytest.approx(inserted_mv, rel=0.1)


def test_cell_that_never_flips_inside_the_span_fails(tmp_path):
    bench = ngspice_session.Bench(str(tmp_path), bench_copy.header("tt"), with_inserted_source(0.02), single=True)
    with pytest.raises(OffsetError, match="never brackets xr0c0"):
        bisection.find(bench, span=0.008, resolution=0.004)


def test_pair_alone_keeps_the_pair_draw(tmp_path):
    draws = {}
    for keep in (netlist.GROUPS, ("pair",)):
        bench = ngspice_session.Bench(str(tmp_path / "_".join(keep)), bench_copy.header("tt", seed=3),
                                    bench_copy.schematic(), single=True, keep=keep)
        _, draws[len(keep)] = bench.decide({"xr0c0": 0.0}, draws=True)
    every, pair = draws[len(netlist.GROUPS)], draws[1]
    assert set(every) == set(pair) and len(every) == 12
    for path, volts in every.items():
        if ".xmn1." in path or ".xmn2." in path:
            assert volts != 0 and pair[path] == volts
        else:
            assert volts != 0 and pair[path] == 0


# shares and the memory run

def test_share_of_a_known_split():
    pair = {"a": 1.0, "b": -1.0, "c": 1.0, "d": -1.0}
    every = {"a": 1.5, "b": -0.5, "c": 0.5, "d": -1.5}
    assert bisection.share(every, pair) == pytest.approx(0.2)
    assert bisection.share(pair, every) == pytest.approx(0.25)
    assert bisection.share(pair, pair) == 0


def test_share_of_different_cells_fails():
    with pytest.raises(OffsetError, match="different cells"):
        bisection.share({"a": 1.0, "b": 2.0, "c": 3.0}, {"a": 1.0, "b": 2.0, "x": 3.0})


def test_controller_waves_follow_the_sequence():
    waves = memory_run.controller_waves()
    assert waves["cell_rst"] == [(50e-9, 0), (500e-9, "{vdd}"), (550e-9, 0)]
    assert waves["rows"][3] == [(25e-9, 0), (250e-9, "{vdd}"), (275e-9, 0), (500e-9, "{vdd}"), (525e-9, 0)]
    assert waves["pre_n"][:3] == [(75e-9, 0), (100e-9, "{vdd}"), (125e-9, 0)]
    assert waves["pre_n"][-2:] == [(500e-9, "{vdd}"), (575e-9, 0)]


def test_forced_source_switches_while_the_cell_is_in_reset():
    text = memory_run.forced_source("offset_test")
    assert text == "pwl(0 {force} 5.05e-07 {force} 5.052e-07 {offset_test})"
    assert memory_run.RESET < memory_run.SWITCH < memory_run.RELEASE - 20e-9


@pytest.mark.parametrize("force, first_q", [(-0.1, 0.0), (0.1, 1.2)])
def test_memory_run_refuses_an_evaluation_that_was_not_forced(force, first_q, tmp_path, monkeypatch):
    bench = memory_run.ForcedBench(str(tmp_path), bench_copy.header("tt"), bench_copy.schematic(), force)
    time = np.array([0.0, 1e-9])
    waves = Waveforms(["time", "xr0c0.q", "xr0c0.qb"],
                      np.column_stack([time, [first_q, 1.2], [1.2 - first_q, 0.0]]))
    monkeypatch.setattr(bench, "table", lambda values, start: (waves, ""))
    with pytest.raises(OffsetError, match="not forced to"):
        bench.decide({"xr0c0": 0.0})


def test_log_with_a_transient_operating_point_fails(tmp_path):
    deck = "* transient op\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho Transient op started\n.endc\n.end\n"
    with pytest.raises(OffsetError, match="Transient op"):
        ngspice_session.run_ngspice(str(tmp_path), "op", deck)


def test_log_with_an_error_fails(tmp_path):
    deck = "* unknown model\nV1 a 0 1\nX1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(OffsetError, match="ngspice"):
        ngspice_session.run_ngspice(str(tmp_path), "bad", deck)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_change_from_typical_of_known_tables(capsys):
    typical, other = os.path.join(CASES, "offset_table_tt.txt"), os.path.join(CASES, "offset_table_corner.txt")
    assert offset_finder.main(["change", typical, other]) == 0
    found = figures(capsys.readouterr().out)
    assert found["mean_change_mv"] == pytest.approx(0.2)
    assert found["change_sigma_ratio"] == pytest.approx(0.5, rel=1e-3)
    assert offset_finder.main(["change", other, typical]) == 0
    found = figures(capsys.readouterr().out)
    assert found["mean_change_mv"] == pytest.approx(-0.2)
    assert found["change_sigma_ratio"] == pytest.approx(math.sqrt(0.2), rel=1e-3)


def test_share_command_fails_on_a_garbled_table(capsys):
    assert offset_finder.main(["share", os.path.join(CASES, "offset_table_tt.txt"),
                               os.path.join(CASES, "offset_table_garbled.txt")]) == 1
    assert "line 3 is not a cell" in capsys.readouterr().err


def stalled_runs(failures, tmp_path, monkeypatch):
    """A single-cell bench whose first runs stop with timestep too small; returns it and the step limits tried."""
    bench = ngspice_session.Bench(str(tmp_path), bench_copy.header("tt"), bench_copy.schematic(), single=True)
    steps = []

    def run(folder, name, deck):
        steps.append(float(re.search(r"(?m)^tran \S+ \S+ \S+ (\S+)$", deck)[1]))
        if len(steps) <= failures:
            raise netlist.TimestepError("ngspice: Timestep too small")
        (tmp_path / "final.txt").write_text("time v(xr0c0.q) v(xr0c0.qb)\n4.05e-08 1.2 0.0\n4.1e-08 1.2 0.0\n")
        return ""

    monkeypatch.setattr(ngspice_session, "run_ngspice", run)
    return bench, steps


def test_stalled_run_is_repeated_with_half_the_step(tmp_path, monkeypatch):
    bench, steps = stalled_runs(2, tmp_path, monkeypatch)
    assert bench.decide({"xr0c0": 0.0}) == {"xr0c0": True}
    assert steps == [2e-10, 1e-10, 5e-11] and bench.retries == 2


def test_run_that_stalls_three_times_fails(tmp_path, monkeypatch):
    bench, steps = stalled_runs(3, tmp_path, monkeypatch)
    with pytest.raises(netlist.TimestepError, match="Timestep too small"):
        bench.decide({"xr0c0": 0.0})
    assert len(steps) == 3


def test_die_of_an_array_that_the_analog_level_does_not_place_needs_the_ideal_supply(tmp_path):
    args = argparse.Namespace(keep=",".join(netlist.GROUPS), ideal_supply=False, array=CC_ARRAY)
    text = bench_copy.schematic([CC_CELL] + PERIPHERY + [CC_ARRAY])
    with pytest.raises(OffsetError, match="--ideal-supply"):
        offset_finder.die_bench(str(tmp_path), args, bench_copy.header("tt", seed=1), text)
    args.ideal_supply = True
    bench = offset_finder.die_bench(str(tmp_path), args, bench_copy.header("tt", seed=1), text)
    assert len(bench.cells) == 128 and bench.stimulus.startswith("* lit domain")


def test_die_of_the_array_runs_in_array_evals_circuit(tmp_path):
    args = argparse.Namespace(keep="pair", ideal_supply=False, array=bench_copy.ARRAY_LEVEL)
    text = bench_copy.schematic(bench_copy.CELL_FILES + [bench_copy.ARRAY_LEVEL])
    bench = offset_finder.die_bench(str(tmp_path), args, bench_copy.header("tt", seed=1), text)
    assert bench.cells[0].probe("q") == "xip.xarray.xr0c0.q" and bench.keep == {"pair"}
    assert bench.end == pytest.approx(45e-9)
