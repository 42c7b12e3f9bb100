"""Bad input gives a clear error and no layout."""

import json

import pytest

from conftest import ROOT, make_cell
from bosk import core, draw, primitives, template
from bosk.params import ParameterError, count, length_nm

NMOS, PMOS = core.NMOS, core.PMOS
INV = [(NMOS, "n", "Y", "A", "VSS", 740, 130), (PMOS, "p", "Y", "A", "VDD", 1120, 130)]


def test_length_strings_in_kit_form():
    assert length_nm("w", "0.74u") == 740
    assert length_nm("w", "740n") == 740
    assert length_nm("w", "0.74um") == 740
    # a bare number reads in metres, as the kit's Numeric reads it
    assert length_nm("w", "0.74") == 740_000_000


@pytest.mark.parametrize("text", ["0.7x4u", "abc", "", "0.74 um x", "-0.74u", "0.741u", "0u", "0.74"])
def test_garbled_or_bad_width_names_the_parameter(text):
    with pytest.raises(ParameterError, match="parameter wn"):
        primitives.Sizes(wn=text)


def test_width_given_as_number_is_refused():
    with pytest.raises(ParameterError, match="parameter w:"):
        length_nm("w", 0.74)


@pytest.mark.parametrize("text", ["0", "5", "x"])
def test_stack_out_of_range_names_the_parameter(text):
    with pytest.raises(ParameterError, match="parameter stack"):
        count("stack", text, 1, 4)


def test_stack_limits_are_accepted():
    assert count("stack", "1", 1, 4) == 1
    assert count("stack", "4", 1, 4) == 4


def test_negative_width_in_core(tmpl):
    with pytest.raises(core.BoskError, match="device n w -740 nm") as info:
        make_cell("BAD", [(NMOS, "n", "Y", "A", "VSS", -740, 130)], [], tmpl)
    assert info.value.status == "argument"


@pytest.mark.parametrize("width", [302, 742])
def test_width_off_the_5_nm_grid_in_core(tmpl, width):
    # the PCells refuse such a width first, so only a caller of the C API reaches the core with it
    with pytest.raises(core.BoskError, match=f"device n w {width} nm is not a positive multiple of 5 nm") as info:
        make_cell("BAD", [(NMOS, "n", "Y", "A", "VSS", width, 130)], [], tmpl)
    assert info.value.status == "argument"


def test_width_just_past_each_limit(tmpl):
    make_cell("LOW", [(NMOS, "n", "Y", "A", "VSS", 300, 130)], [], tmpl)
    with pytest.raises(core.BoskError, match="finger width of 295 nm, outside 300 to 870 nm"):
        make_cell("LOW", [(NMOS, "n", "Y", "A", "VSS", 295, 130)], [], tmpl)
    make_cell("HIGH", [(NMOS, "n", "Y", "A", "VSS", 870, 130)], [], tmpl)
    with pytest.raises(core.BoskError, match="finger width of 875 nm, outside 300 to 870 nm"):
        make_cell("HIGH", [(NMOS, "n", "Y", "A", "VSS", 875, 130)], [], tmpl)


def test_width_past_eight_fingers_is_refused(tmpl):
    make_cell("WIDE", [(PMOS, "p", "Y", "A", "VDD", 9200, 130, 0)], [], tmpl)
    with pytest.raises(core.BoskError, match="9205 nm in 8 fingers makes a finger width of 1150 to 1155 nm"):
        make_cell("WIDE", [(PMOS, "p", "Y", "A", "VDD", 9205, 130, 0)], [], tmpl)


def test_gate_length_below_gat_a(tmpl):
    with pytest.raises(core.BoskError, match="device n l 125 nm"):
        make_cell("SHORT", [(NMOS, "n", "Y", "A", "VSS", 740, 125)], [], tmpl)


def test_unknown_device_type(tmpl):
    with pytest.raises(core.BoskError, match="unknown type 7"):
        make_cell("BAD", [(7, "n", "Y", "A", "VSS", 740, 130)], [], tmpl)


def test_pin_on_unknown_net(tmpl):
    with pytest.raises(core.BoskError, match="pin Q names no net"):
        make_cell("BAD", INV, ["Q"], tmpl)


def test_missing_template_file(tmp_path):
    missing = tmp_path / "single.json"
    with pytest.raises(core.BoskError, match=f"template file {missing} is missing"):
        template.load(missing)


def test_garbled_template_file(tmp_path):
    garbled = tmp_path / "single.json"
    garbled.write_text("{ height_um: ")
    with pytest.raises(core.BoskError, match="cannot be read"):
        template.load(garbled)


@pytest.mark.parametrize("key", ["rail_width_um", "rail_via_metal2_reach_um", "metal2_track_pitch_um"])
def test_template_without_a_key(tmp_path, key):
    data = json.loads((ROOT / "templates" / "single.json").read_text())
    del data[key]
    path = tmp_path / "single.json"
    path.write_text(json.dumps(data))
    with pytest.raises(core.BoskError, match=f"has no {key}"):
        template.load(path)


def test_failed_cell_writes_no_gds(tmp_path):
    target = tmp_path / "BAD.gds"
    with pytest.raises(core.BoskError):
        draw.write_gds(target, "BAD", [(NMOS, "n", "Y", "A", "VSS", -740, 130)], [])
    assert not target.exists()


def test_unknown_rule_name():
    assert core.rule("Gat_b") == 180
    with pytest.raises(core.BoskError, match="no rule named Gat_z"):
        core.rule("Gat_z")


def test_no_layout_before_routing(tmpl):
    cell = make_cell("INV", INV, ["A", "Y"], tmpl)
    with pytest.raises(core.BoskError, match="not placed"):
        cell.info()
    cell.place()
    with pytest.raises(core.BoskError, match="has no layout"):
        cell.shapes()


def test_python_limits_match_the_core(tmpl):
    # the PCells state these bounds in their descriptions, and the core refuses just past them
    from bosk.primitives import LONGEST_GATE_NM, MOST_FINGERS, MOST_STACK
    least, widest = core.width_limits(tmpl, NMOS)
    make_cell("EDGE", [(NMOS, "n", "Y", "A", "VSS", least * MOST_FINGERS, LONGEST_GATE_NM, MOST_FINGERS, MOST_STACK)], [], tmpl)
    with pytest.raises(core.BoskError, match="outside 130 to 2000 nm"):
        make_cell("EDGE", [(NMOS, "n", "Y", "A", "VSS", 740, LONGEST_GATE_NM + 5)], [], tmpl)
    with pytest.raises(core.BoskError, match="stack 5 is outside 1 to 4"):
        make_cell("EDGE", [(NMOS, "n", "Y", "A", "VSS", 740, 130, 1, MOST_STACK + 1)], [], tmpl)
    with pytest.raises(core.BoskError, match="fingers 9 is outside 1 to 8"):
        make_cell("EDGE", [(NMOS, "n", "Y", "A", "VSS", 9 * least, 130, MOST_FINGERS + 1)], [], tmpl)


@pytest.mark.parametrize("field, value, accepted", [
    ("rail_via_reach", 0, False), ("rail_via_reach", 5, True), ("rail_via_reach", 1889, True), ("rail_via_reach", 1890, False),
    ("metal2_track_pitch", 405, False), ("metal2_track_pitch", 410, True), ("metal2_track_pitch", 3840, True),
    ("metal2_track_pitch", 3845, False)])
def test_platform_figures_of_the_template_just_past_each_limit(field, value, accepted):
    tmpl = template.load()
    setattr(tmpl, field, value)
    if accepted:
        core.Cell("EDGE", tmpl)
        return
    with pytest.raises(core.BoskError, match=field.replace("_", " ").replace("metal2", "Metal2")) as info:
        core.Cell("EDGE", tmpl)
    assert info.value.status == "argument"

