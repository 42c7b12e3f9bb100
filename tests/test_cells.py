"""Every cell draws the same GDS twice, and needs no more columns or Metal2 wires than recorded."""

import json
import subprocess

import pytest

from conftest import ROOT, draw_cell, make_cell, recipe, recipe_template
from bosk import core
from bosk.params import ParameterError

COUNTS = json.loads((ROOT / "cells" / "counts.json").read_text())


def against_record(name, columns, metal2_wires, metal2_free_tracks, metal2_tracks):
    """What differs from the recorded counts of a cell, one line each; empty when all match. Columns and Metal2
    wires may not grow, and the Metal2 tracks that cross the cell free may not shrink."""
    record = COUNTS[name]
    out = []
    if metal2_tracks != record["metal2_tracks"]:
        out.append(f"{name} has {metal2_tracks} Metal2 track positions, {record['metal2_tracks']} recorded")
    for what, drawn, worse in (("columns", columns, 1), ("metal2_wires", metal2_wires, 1), ("metal2_free_tracks", metal2_free_tracks, -1)):
        if (drawn - record[what]) * worse > 0:
            out.append(f"{name} needs {drawn} {what}, {record[what]} recorded")
        elif drawn != record[what]:
            out.append(f"{name} draws {drawn} {what}, better than the {record[what]} recorded; update cells/counts.json")
    return out


def recorded(name):
    return [COUNTS[name][key] for key in ("columns", "metal2_wires", "metal2_free_tracks", "metal2_tracks")]


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_columns_and_metal2_as_recorded(name):
    r = recipe(name)
    cell = make_cell(r.NAME, r.devices(), r.PINS, recipe_template(r))
    cell.generate()
    info = cell.info()
    assert against_record(name, info.columns, info.metal2_wires, info.metal2_free, info.metal2_tracks) == []


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_one_step_past_each_record_fails(name):
    columns, wires, free, tracks = recorded(name)
    assert against_record(name, columns + 1, wires, free, tracks) == [f"{name} needs {columns + 1} columns, {columns} recorded"]
    assert against_record(name, columns, wires + 1, free, tracks) == [f"{name} needs {wires + 1} metal2_wires, {wires} recorded"]
    assert against_record(name, columns, wires, free - 1, tracks) == [
        f"{name} needs {free - 1} metal2_free_tracks, {free} recorded"]
    assert against_record(name, columns, wires, free, tracks + 1) == [
        f"{name} has {tracks + 1} Metal2 track positions, {tracks} recorded"]
    assert against_record(name, columns - 1, wires, free, tracks)[0].endswith("update cells/counts.json")


def test_tinv_columns_match_hand_count(tmpl):
    # enable inverter on column 1, supply contacts on 2, stack gates on 3 and 5 (N) and 4 and 5 (P),
    # one free column for the right end pad: seven sites
    r = recipe("TINV_X1")
    cell = make_cell(r.NAME, r.devices(), r.PINS, tmpl)
    cell.generate()
    assert [cell.gate_column(d) for d in ("ien", "iep", "tne", "tnd", "tpe", "tpd")] == [1, 1, 3, 5, 4, 5]
    assert cell.info().columns == 7
    assert cell.info().width == 3360


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_same_gds_twice(name, tmp_path):
    outputs = []
    for run in range(2):
        target = tmp_path / f"{name}_{run}.gds"
        result = draw_cell(name, target)
        assert result.returncode == 0, result.stderr + result.stdout
        outputs.append(target.read_bytes())
    assert outputs[0] == outputs[1]
    assert len(outputs[0]) > 1000


def test_draw_driver_fails_without_recipe(tmp_path):
    result = subprocess.run(
        ["klayout", "-zz", "-rd", "cell=NOCELL_X1", "-rd", f"out={tmp_path / 'x.gds'}", "-r", str(ROOT / "tools" / "draw_cell.py")],
        capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "no recipe" in result.stderr + result.stdout
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_signal_pins_land_a_via(name):
    # design review r3: a pin holds a Via1 with its endcap enclosure, and meets M1.d on its own
    r = recipe(name)
    cell = make_cell(r.NAME, r.devices(), r.PINS, recipe_template(r))
    cell.generate()
    pins = [s for s in cell.shapes() if s.layer == core.LAYER_METAL1_PIN and s.net.decode() in r.PINS]
    assert sorted(s.net.decode() for s in pins) == sorted(r.PINS)
    for s in pins:
        width, height = sorted((s.x1 - s.x0, s.y1 - s.y0))
        assert width >= 210 and height >= 290
        assert width * height >= core.rule("M1_d")


def test_mux_transmission_gates_split_their_columns(tmpl):
    r = recipe("MUX2_X1")
    cell = make_cell(r.NAME, r.devices(), r.PINS, tmpl)
    cell.generate()
    for gate in ("g0", "g1"):
        assert cell.gate_column(f"{gate}n") != cell.gate_column(f"{gate}p")


RECIPES_WITH_OFF_PATH = ["MUX2_X1", "DLAT_C2MOS_X1", "DFF_TGMS_X1", "EBUF_X8"]


@pytest.mark.parametrize("name", RECIPES_WITH_OFF_PATH)
def test_recipe_defaults_draw_the_plain_cell(name):
    r = recipe(name)
    plain = r.devices()
    assert plain == r.devices(off_path_length="0.13u", off_path_stack="1")
    assert {(d[6], d[8]) for d in plain} == {(130, 1)}


@pytest.mark.parametrize("name, off_path", [("MUX2_X1", {"isn", "isp"}),
                                            ("DLAT_C2MOS_X1", {"ln", "lp", "fnc", "fnd", "fpc", "fpd"}),
                                            ("DFF_TGMS_X1", {"fmnc", "fmnd", "fmpc", "fmpd", "fsnc", "fsnd", "fspc", "fspd"}),
                                            ("EBUF_X8", {"ie0n", "ie0p", "ie1n", "ie1p"})])
def test_off_path_parameters_reach_only_the_off_path_devices(name, off_path):
    long = recipe(name).devices(off_path_length="0.5u", off_path_stack="2")
    assert {d[1] for d in long if (d[6], d[8]) == (500, 2)} == off_path
    assert {d[1] for d in long if (d[6], d[8]) == (130, 1)} == {d[1] for d in long} - off_path


@pytest.mark.parametrize("name", RECIPES_WITH_OFF_PATH)
@pytest.mark.parametrize("parameters, refused", [
    ({"off_path_length": "2.005u"}, "off_path_length"),
    ({"off_path_length": "0.125u"}, "off_path_length"),
    ({"off_path_length": "0.5"}, "off_path_length"),
    ({"off_path_length": "long"}, "off_path_length"),
    ({"off_path_stack": "5"}, "off_path_stack"),
    ({"off_path_stack": "0"}, "off_path_stack"),
])
def test_off_path_parameter_out_of_range_is_refused(name, parameters, refused):
    with pytest.raises(ParameterError) as error:
        recipe(name).devices(**parameters)
    assert str(error.value).startswith(f"{name}: parameter {refused}:")


@pytest.mark.parametrize("name", RECIPES_WITH_OFF_PATH)
def test_off_path_range_ends_are_accepted(name):
    r = recipe(name)
    for length in ("0.13u", "2u"):
        assert r.devices(off_path_length=length)
    assert r.devices(off_path_stack="4")


def test_latch_storage_node_has_one_stage_on_in_each_phase():
    # design review R13: the hold stage is clocked, so a write never fights it
    devices = recipe("DLAT_C2MOS_X1").devices()
    on_m = {}
    for gate in (0, 1):
        level = {"GATE": gate, "GB": 1 - gate}
        on_m[gate] = sorted(d[1] for d in devices if "M" in (d[2], d[4]) and d[3] in level
                            and level[d[3]] == (1 if d[0] == core.NMOS else 0))
    assert on_m == {1: ["dnc", "dpc"], 0: ["fnc", "fpc"]}
    assert not [d for d in devices if "M" in (d[2], d[4]) and d[3] not in ("GATE", "GB")]


def test_latch_with_long_stacked_loop_draws_on_a_later_placement(tmpl):
    # The best placement of this variant leaves a GatPoly notch on net MB that no fill can close; the geometry
    # guarantee refuses it and the next placement is taken.
    r = recipe("DLAT_C2MOS_X1")
    cell = make_cell(r.NAME, r.devices(off_path_length="0.5u", off_path_stack="4"), r.PINS, tmpl)
    cell.generate()
    assert cell.info().columns > COUNTS["DLAT_C2MOS_X1"]["columns"]


@pytest.mark.parametrize("value", [0, 3, "2"])
def test_flip_flop_clock_inverter_count_out_of_range_is_refused(value):
    with pytest.raises(ParameterError, match="^DFF_TGMS_X1: parameter clock_inverters:"):
        recipe("DFF_TGMS_X1").devices(clock_inverters=value)


def test_flip_flop_storage_nodes_have_one_stage_on_in_each_phase():
    # CLK high: master feedback and slave gate conduct; CLK low: master gate and slave feedback
    devices = recipe("DFF_TGMS_X1").devices()
    expected = {"MA": {1: ["fmnc", "fmpc"], 0: ["gmn", "gmp"]}, "SA": {1: ["gsn", "gsp"], 0: ["fsnc", "fspc"]}}
    for node, phases in expected.items():
        for clock, names in phases.items():
            level = {"CLK": clock, "CLKB": 1 - clock, "CLKI": clock}
            on = sorted(d[1] for d in devices if node in (d[2], d[4]) and d[3] in level
                        and level[d[3]] == (1 if d[0] == core.NMOS else 0))
            assert on == names, (node, clock)
