"""The local clock study runner on trimmed ngspice logs and hand-made figures, without ngspice."""

import copy
import importlib.util
import os
import re

import pytest

from conftest import ROOT, recipe

CASES = ROOT / "tests" / "cases" / "clock_study"
STUDY = ROOT / "benches" / "clock_study"

spec = importlib.util.spec_from_file_location("clock_study_run", STUDY / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

StudyError = run.StudyError
VDD = 1.2
LIMIT = 10.0


def blocks(name):
    return run.parse((CASES / name).read_text())


def race_blocks():
    return blocks("race_one_inverter_tt.out")


def race_point(parsed, ramp):
    return parsed[f"point ramp_ns {ramp:g}"]


def set_q2(values, pair, pct):
    """Q2 of one old value moves pct of vdd away from it on the falling edge, and no further elsewhere."""
    old = VDD if pair == "1" else 0.0
    for edge in ("rise", "fall"):
        values[f"q2_max_{edge}_{pair}"] = old
        values[f"q2_min_{edge}_{pair}"] = old
    if pair == "0":
        values["q2_max_fall_0"] = pct * VDD / 100
    else:
        values["q2_min_fall_1"] = VDD - pct * VDD / 100


# race

def test_race_log_gives_excursions_and_margin():
    rows, margin = run.race_figures(race_blocks(), VDD, LIMIT)
    assert [row[0] for row in rows] == list(run.RAMPS_NS)
    assert [row[3] for row in rows] == [True, True, True, False, False]
    assert margin == 25
    assert rows[0][1] == pytest.approx(0.008, abs=0.0005)
    assert rows[0][2] == pytest.approx(3.24, abs=0.005)


@pytest.mark.parametrize("pair", ["0", "1"])
def test_q2_at_the_limit_passes_and_just_past_it_fails(pair):
    parsed = race_blocks()
    for ramp in run.RAMPS_NS:
        for other in ("0", "1"):
            set_q2(race_point(parsed, ramp), other, 0.0)
    set_q2(race_point(parsed, 10), pair, 9.999)
    rows, margin = run.race_figures(copy.deepcopy(parsed), VDD, LIMIT)
    assert rows[1][3] and margin == run.RAMPS_NS[-1]
    set_q2(race_point(parsed, 10), pair, 10.001)
    rows, margin = run.race_figures(parsed, VDD, LIMIT)
    assert not rows[1][3] and margin == 4.18


def test_margin_is_none_when_the_first_ramp_fails():
    parsed = race_blocks()
    set_q2(race_point(parsed, 4.18), "1", 50.0)
    assert run.race_figures(parsed, VDD, LIMIT)[1] is None


def test_margin_stops_at_the_first_failure_even_if_a_slower_ramp_passes():
    parsed = race_blocks()
    for ramp in run.RAMPS_NS:
        for pair in ("0", "1"):
            set_q2(race_point(parsed, ramp), pair, 0.0)
    set_q2(race_point(parsed, 25), "0", 60.0)
    rows, margin = run.race_figures(parsed, VDD, LIMIT)
    assert [row[3] for row in rows] == [True, True, False, True, True]
    assert margin == 10


@pytest.mark.parametrize("node, column", [("q2", 1), ("s2", 2)])
@pytest.mark.parametrize("first, second", [(0.003, 0.001), (0.001, 0.003)])
def test_excursion_is_the_greatest_over_sides_and_old_values_in_either_order(node, column, first, second):
    parsed = race_blocks()
    values = race_point(parsed, 4.18)
    for pair in ("0", "1"):
        old = VDD if pair == "1" else 0.0
        for edge in ("rise", "fall"):
            values[f"{node}_max_{edge}_{pair}"] = old
            values[f"{node}_min_{edge}_{pair}"] = old
    values[f"{node}_max_rise_0"] = first
    values[f"{node}_min_fall_1"] = VDD - second
    rows, _ = run.race_figures(parsed, VDD, LIMIT)
    assert rows[0][column] == pytest.approx(100 * max(first, second) / VDD)


@pytest.mark.parametrize("name, target", [("q1_before_0", 0.0), ("q2_before_1", VDD), ("q1_after_0", VDD),
                                          ("q1_after_1", 0.0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_race_set_up_just_inside_and_just_past_a_tenth_of_vdd(name, target, sign):
    parsed = race_blocks()
    race_point(parsed, 60)[name] = target + sign * 0.119
    run.race_figures(copy.deepcopy(parsed), VDD, LIMIT)
    race_point(parsed, 60)[name] = target + sign * 0.121
    with pytest.raises(StudyError, match=f"{name} is .*set-up expected"):
        run.race_figures(parsed, VDD, LIMIT)


def test_q2_that_takes_the_new_value_is_a_race_not_a_set_up_error():
    rows, _ = run.race_figures(race_blocks(), VDD, LIMIT)
    assert rows[3][1] > 99


@pytest.mark.parametrize("factor, passes", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_race_clock_ramp_just_inside_and_just_past_two_percent(factor, passes):
    parsed = race_blocks()
    race_point(parsed, 25)["clock_fall"] = 0.6 * 25e-9 * factor
    if passes:
        run.race_figures(parsed, VDD, LIMIT)
    else:
        with pytest.raises(StudyError, match="clock 20-80% is"):
            run.race_figures(parsed, VDD, LIMIT)


@pytest.mark.parametrize("supply, passes", [(1.2009, True), (1.2011, False), (1.1991, True), (1.1989, False)])
def test_supply_just_inside_and_just_past_a_millivolt(supply, passes):
    parsed = race_blocks()
    race_point(parsed, 150)["supply"] = supply
    if passes:
        run.race_figures(parsed, VDD, LIMIT)
    else:
        with pytest.raises(StudyError, match="supply at"):
            run.race_figures(parsed, VDD, LIMIT)


def test_race_log_read_at_another_vdd_fails():
    with pytest.raises(StudyError, match="supply at 1.2 V, the corner gives 1.08 V"):
        run.race_figures(race_blocks(), 1.08, LIMIT)


@pytest.mark.parametrize("name", ["s2_min_fall_1", "q2_max_rise_0", "clock_rise"])
def test_race_missing_or_failed_measurement_fails(name):
    parsed = race_blocks()
    race_point(parsed, 10)[name] = None
    with pytest.raises(StudyError, match=f"{name} was not measured"):
        run.race_figures(copy.deepcopy(parsed), VDD, LIMIT)
    del race_point(parsed, 10)[name]
    with pytest.raises(StudyError, match=f"{name} was not measured"):
        run.race_figures(parsed, VDD, LIMIT)


def test_race_log_with_a_missing_ramp_fails():
    with pytest.raises(StudyError, match=r"points \[4.18, 10.0, 25.0, 60.0\] found"):
        run.race_figures(blocks("race_missing_ramp.out"), VDD, LIMIT)


def test_race_log_with_ramps_out_of_order_fails():
    text = (CASES / "race_one_inverter_tt.out").read_text()
    text = text.replace("point ramp_ns 10\n", "point ramp_ns X\n").replace("point ramp_ns 25\n", "point ramp_ns 10\n")
    text = text.replace("point ramp_ns X\n", "point ramp_ns 25\n")
    with pytest.raises(StudyError, match="points .* found"):
        run.race_figures(run.parse(text), VDD, LIMIT)


def test_figure_before_the_first_marker_fails():
    text = "supply = 1.2\n" + (CASES / "race_one_inverter_tt.out").read_text()
    with pytest.raises(StudyError, match="supply found before the first marker"):
        run.race_figures(run.parse(text), VDD, LIMIT)


# tD-Q

def test_tdq_log_gives_the_least_per_edge_and_the_kit():
    figures = run.tdq_figures(blocks("tdq_one_inverter_tt.out"), VDD)
    assert figures[("cell", "rise")] == pytest.approx((304.8, 110), abs=0.05)
    assert figures[("cell", "fall")] == pytest.approx((342.9, 175), abs=0.05)
    assert figures[("kit", "rise")] == pytest.approx((388.3, 125), abs=0.05)
    assert figures[("kit", "fall")] == pytest.approx((355.2, 125), abs=0.05)


@pytest.mark.parametrize("totals, expected", [((420.0, 410.0, 415.0), (410.0, 300)),
                                              ((410.0, 420.0, 415.0), (410.0, 400)),
                                              ((420.0, 415.0, 410.0), (410.0, 200))])
def test_least_tdq_in_any_order(totals, expected):
    points = list(zip((400, 300, 200), totals)) + [(100, None)]
    assert run.least_tdq(points, "case") == expected


def test_least_tdq_without_a_failing_offset_fails():
    with pytest.raises(StudyError, match="did not reach a failing offset"):
        run.least_tdq([(400, 500.0), (300, 420.0)], "case")


def test_least_tdq_without_a_passing_offset_fails():
    with pytest.raises(StudyError, match="no passing offset"):
        run.least_tdq([(400, None), (300, None)], "case")


def test_passing_below_a_failing_offset_fails():
    with pytest.raises(StudyError, match="passes at 200 ps below the failing offset 300 ps"):
        run.least_tdq([(400, 500.0), (300, None), (200, 410.0), (100, None)], "case")


@pytest.mark.parametrize("edge, final", [("rise", VDD), ("fall", 0.0)])
def test_final_q_just_inside_and_just_past_a_tenth_of_vdd(edge, final):
    sign = -1 if edge == "rise" else 1
    values = {f"clock_q_{edge}": 200e-12, f"q_end_{edge}": final + sign * 0.119}
    assert run.tdq_edge(values, "", edge, 100.0, VDD, "case") == pytest.approx(300.0)
    values[f"q_end_{edge}"] = final + sign * 0.121
    assert run.tdq_edge(values, "", edge, 100.0, VDD, "case") is None


def test_q_at_the_new_value_without_switching_fails():
    with pytest.raises(StudyError, match="did not switch after the edge"):
        run.tdq_edge({"clock_q_rise": None, "q_end_rise": VDD}, "", "rise", 100.0, VDD, "case")


def test_q_switching_before_the_edge_fails():
    with pytest.raises(StudyError, match="switched before the clock edge"):
        run.tdq_edge({"kit_clock_q_fall": -1e-12, "kit_q_end_fall": 0.0}, "kit_", "fall", 100.0, VDD, "case")


@pytest.mark.parametrize("name", ["kit_clock_q_rise", "q_end_fall", "clock_slew", "supply"])
def test_tdq_missing_measurement_fails(name):
    parsed = blocks("tdq_one_inverter_tt.out")
    del parsed["point offset_ps 200"][name]
    with pytest.raises(StudyError, match=f"{name} was not measured"):
        run.tdq_figures(parsed, VDD)


def test_tdq_clock_slew_just_past_two_percent_fails():
    parsed = blocks("tdq_one_inverter_tt.out")
    parsed["point offset_ps 90"]["clock_slew"] = 0.10199e-9
    run.tdq_figures(copy.deepcopy(parsed), VDD)
    parsed["point offset_ps 90"]["clock_slew"] = 0.10201e-9
    with pytest.raises(StudyError, match="clock 20-80% is"):
        run.tdq_figures(parsed, VDD)


def test_tdq_log_from_the_old_offset_list_fails():
    text = (CASES / "tdq_one_inverter_tt.out").read_text()
    text = text[:text.index("point offset_ps 30")]
    with pytest.raises(StudyError, match="points .* found"):
        run.tdq_figures(run.parse(text), VDD)


# clock

def test_clock_log_gives_capacitance_and_energy():
    capacitance, energy = run.clock_figures(blocks("clock_two_inverters_tt.out"), VDD)
    assert capacitance == pytest.approx((4.49779e-15 / VDD * 1e15, 0))
    assert energy == pytest.approx((1.64899e-14 * VDD * 1e15, 1))


@pytest.mark.parametrize("first, second", [(4.0e-15, 5.0e-15), (5.0e-15, 4.0e-15)])
def test_capacitance_and_energy_are_the_greater_over_d_in_either_order(first, second):
    parsed = blocks("clock_two_inverters_tt.out")
    values = parsed[""]
    for level, charge in (("0", first), ("1", second)):
        values[f"charge_clk_rise_{level}"] = -charge
        values[f"charge_clk_fall_{level}"] = charge
        values[f"charge_vdd_{level}"] = -3 * charge
    capacitance, energy = run.clock_figures(parsed, VDD)
    level = 0 if first > second else 1
    assert capacitance == pytest.approx((5.0 / VDD, level))
    assert energy == pytest.approx((15.0 * VDD, level))


@pytest.mark.parametrize("returned, passes", [(0.9501, True), (0.9499, False), (1.0499, True), (1.0501, False)])
def test_clk_charge_balance_just_inside_and_just_past_five_percent(returned, passes):
    parsed = blocks("clock_two_inverters_tt.out")
    parsed[""]["charge_clk_fall_1"] = 4.49764e-15 * returned
    if passes:
        run.clock_figures(parsed, VDD)
    else:
        with pytest.raises(StudyError, match="gives back"):
            run.clock_figures(parsed, VDD)


def test_clock_q_not_holding_d_fails():
    parsed = blocks("clock_two_inverters_tt.out")
    parsed[""]["q_level_1"] = VDD - 0.121
    with pytest.raises(StudyError, match="does not hold D"):
        run.clock_figures(parsed, VDD)


def test_clock_without_supply_charge_fails():
    parsed = blocks("clock_two_inverters_tt.out")
    parsed[""]["charge_vdd_0"] = 1e-18
    with pytest.raises(StudyError, match="no charge drawn"):
        run.clock_figures(parsed, VDD)


def test_garbled_clock_log_fails():
    with pytest.raises(StudyError, match="no number in ngspice line"):
        blocks("clock_garbled.out")


def test_clock_log_missing_a_measurement_fails():
    with pytest.raises(StudyError, match="charge_clk_rise_1 was not measured"):
        run.clock_figures(blocks("clock_missing_charge.out"), VDD)


def test_clock_log_with_a_marker_fails():
    text = "point offset_ps 1\n" + (CASES / "clock_two_inverters_tt.out").read_text()
    with pytest.raises(StudyError, match="unexpected markers"):
        run.clock_figures(run.parse(text), VDD)


# schematics, netlists and specification

def netlist_devices(path, prefix):
    devices = []
    for line in path.read_text().splitlines():
        if not line[:1].upper() == prefix:
            continue
        name, drain, gate, source, _, model, *sizes = line.split()
        size = dict(item.lower().split("=") for item in sizes)
        kind = {"sg13_lv_nmos": 0, "sg13_lv_pmos": 1}[model]
        nm = [round(float(size[key].rstrip("u")) * 1000) for key in ("w", "l")]
        devices.append((kind, name[1:], drain, gate, source, *nm))
    return devices


@pytest.mark.parametrize("path, prefix, inverters", [("schematic_clk1.inc", "X", 1), ("schematic_clk2.inc", "X", 2),
                                                     ("DFF_TGMS_X1_CLK1.cdl", "M", 1)])
def test_schematics_hold_the_recipe_devices(path, prefix, inverters):
    expected = [device[:7] for device in recipe("DFF_TGMS_X1").devices(clock_inverters=inverters)]
    assert netlist_devices(STUDY / path, prefix) == expected


def test_two_inverter_schematic_matches_the_cell_cdl():
    cell = netlist_devices(ROOT / "cells" / "DFF_TGMS_X1" / "DFF_TGMS_X1.cdl", "M")
    schematic = netlist_devices(STUDY / "schematic_clk2.inc", "X")
    assert sorted(cell) == sorted(schematic)


def test_recipe_refuses_another_inverter_count():
    from bosk.params import ParameterError
    with pytest.raises(ParameterError, match="neither 1 nor 2"):
        recipe("DFF_TGMS_X1").devices(clock_inverters=3)


@pytest.fixture
def extracted(tmp_path, monkeypatch):
    layout = tmp_path / "DFF_TGMS_X1_CLK1.gds"
    layout.write_text("layout")
    monkeypatch.setattr(run, "BUILD", tmp_path)
    monkeypatch.setattr(run, "LAYOUTS", {"clk1": layout, "clk2": tmp_path / "DFF_TGMS_X1.gds"})
    (tmp_path / "extracted").mkdir()
    return tmp_path / "extracted" / "DFF_TGMS_X1_CLK1.spice", layout


def test_extracted_netlist_newer_than_its_layout_is_taken(extracted):
    path, layout = extracted
    path.write_text((CASES / "extracted_clk1.spice").read_text())
    os.utime(layout, (1000, 1000))
    os.utime(path, (1001, 1001))
    assert run.netlist("extracted", "clk1") == path


def test_extracted_netlist_older_than_its_layout_fails(extracted):
    path, layout = extracted
    path.write_text((CASES / "extracted_clk1.spice").read_text())
    os.utime(layout, (1001, 1001))
    os.utime(path, (1000, 1000))
    with pytest.raises(StudyError, match="is older than"):
        run.netlist("extracted", "clk1")


def test_missing_extracted_netlist_fails(extracted):
    with pytest.raises(StudyError, match="no extracted netlist"):
        run.netlist("extracted", "clk1")


def test_extracted_netlist_of_another_cell_fails(extracted):
    path, layout = extracted
    path.write_text((CASES / "extracted_clk1.spice").read_text().replace("DFF_TGMS_X1_CLK1", "DFF_TGMS_X1"))
    os.utime(layout, (1000, 1000))
    with pytest.raises(StudyError, match="defines no subcircuit DFF_TGMS_X1_CLK1"):
        run.netlist("extracted", "clk1")


def test_specification_gives_corners_and_race_limit():
    corners, limit = run.specification()
    assert corners == {"tt": ("tt", 1.2, 25.0), "ss": ("ss", 1.08, 125.0)}
    assert limit == 10


@pytest.mark.parametrize("case, message", [("limits_no_race.toml", "no corners or no race_tgms limit"),
                                           ("limits_corner_without_vdd.toml", "lacks a process, vdd or temp"),
                                           ("limits_garbled.toml", "cannot read the specification"),
                                           ("limits_missing.toml", "cannot read the specification")])
def test_bad_specification_fails(case, message):
    with pytest.raises(StudyError, match=message):
        run.specification(CASES / case)


def test_cell_include_names_the_corner():
    text = run.cell_include("ss", "ss", 1.08, 125.0, "DFF_TGMS_X1.spice", "DFF_TGMS_X1")
    assert ".lib cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd=1.08\n.include DFF_TGMS_X1.spice\n" in text
    assert re.search(r"^xcell D CLK Q VDD VSS DFF_TGMS_X1$", text, re.M)


# hand estimate and area

def test_gate_area_and_oxide_capacitance_of_the_clk_inverter():
    devices = recipe("DFF_TGMS_X1").devices(clock_inverters=2)
    area = run.gate_area(devices, "CLK")
    assert area == pytest.approx({"n": 0.74 * 0.13, "p": 1.12 * 0.13})
    assert run.oxide_capacitance(area) == pytest.approx(4.03, abs=0.01)


def test_area_of_both_schemes_in_the_core():
    module = recipe("DFF_TGMS_X1")
    assert run.sites(module.devices(clock_inverters=1), module.PINS) == 24
    assert run.sites(module.devices(clock_inverters=2), module.PINS) == 27


def test_layout_without_the_cell_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("OTHER")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    with pytest.raises(StudyError, match="holds no cell DFF_TGMS_X1"):
        run.layout_sites(path, "DFF_TGMS_X1")
    with pytest.raises(StudyError, match="no layout"):
        run.layout_sites(tmp_path / "missing.gds", "DFF_TGMS_X1")
