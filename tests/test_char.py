"""Tests of the characteriser in char/, its committed reports and its transient budget."""

import json
import os
import re
import sys
from itertools import product
from pathlib import Path

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT))

from char import __main__ as char_main  # noqa: E402
from char import cells, decks, liberty, liberty_read, tables  # noqa: E402
from char.run import CharError, parse, run_one  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"
LIMITS = ROOT / "signoff" / "bosk.limits.toml"
CORNERS = ("tt", "ss")
REPORTS = {"tt": ROOT / "lib" / "bosk_typ_1p20V_25C.json", "ss": ROOT / "lib" / "bosk_slow_1p08V_125C.json"}
LIBERTIES = {corner: path.with_suffix(".lib") for corner, path in REPORTS.items()}
TABLE_POINTS = list(tables.TABLE_POINTS)

BUDGETS = ROOT / "doc" / "budgets.rst"


def budgets_from(text):
    """The transient budget of each cell at one corner, from the table of the section "Transient budget" of the
    document "Budgets" (Design review of the BOSK plan, Serious findings, R5)."""
    section = re.search(r"^Transient budget\n-+\n(.*?)(?:^\S[^\n]*\n[-=]+\n|\Z)", text, re.M | re.S)
    if not section:
        raise ValueError("no section Transient budget")
    rows = re.findall(r"^   \* - (\w+)\n     - (\d+)\n", section.group(1), re.M)
    if not rows:
        raise ValueError("the section Transient budget holds no table of cells and counts")
    return {cell: int(count) for cell, count in rows}


TRANSIENT_BUDGETS = budgets_from(BUDGETS.read_text())

# The largest ratio of one input's capacitances that a single Liberty value may stand for, the factor that the arcs
# check allows (Design review of the BOSK plan, Serious findings, R8).
CAPACITANCE_FACTOR = 1.35


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2"


def corner(name):
    return char_main.corner_of(LIMITS, name)


def bare_job(points):
    return tables.Job("TINV_X1", "A_Z_0", "", [{}] * points, lambda printed: printed)


def standin(monkeypatch, output, status=0):
    """ngspice replaced by a script that prints output and ends with status."""
    monkeypatch.setenv("PATH", f"{CASES / 'standin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("CHAR_TEST_OUTPUT", output)
    monkeypatch.setenv("CHAR_TEST_STATUS", str(status))


def one_point_job(monkeypatch, arc, point=8):
    """A TINV_X1 deck of the arc at one table point, on the netlist in tests/cases/char."""
    monkeypatch.setattr(tables, "TABLE_POINTS", [TABLE_POINTS[point]])
    netlist = CASES / "TINV_X1.spice"
    ports = decks.ports_of(netlist.read_text(), "TINV_X1")
    return tables.combinational(cells.TINV_X1, corner("tt"), netlist, ports, arc, 0)


# ngspice output

def test_parse_reads_every_point_among_other_lines():
    output = "\n".join([
        "Circuit: * TINV_X1 A to Z",
        "point 0 d1_0=1.5E-11 q1_0=-2e-15",
        "Warning: a line that parse does not read",
        "  point 1 d1_0=2.25e-11 q1_0=0  ",
    ])
    assert parse(bare_job(2), output) == [{"d1_0": 1.5e-11, "q1_0": -2e-15}, {"d1_0": 2.25e-11, "q1_0": 0.0}]


@pytest.mark.parametrize("text", ["", "failed", "1.2.3", "1e-9s"])
def test_parse_garbled_value_names_cell_deck_and_point(text):
    output = f"point 0 d1_0=1e-11 s1_0=2e-11\npoint 1 d1_0={text} s1_0=2e-11\n"
    with pytest.raises(CharError, match=r"^TINV_X1 A_Z_0 point 1: d1_0 is "):
        parse(bare_job(2), output)


@pytest.mark.parametrize("text", ["nan", "inf"])
def test_parse_not_a_finite_number_fails(text):
    with pytest.raises(CharError, match=r"^TINV_X1 A_Z_0 point 0: d1_0 is "):
        parse(bare_job(1), f"point 0 d1_0={text}\n")


def test_parse_missing_point_names_cell_deck_and_point():
    with pytest.raises(CharError, match=r"^TINV_X1 A_Z_0 point 1: ngspice printed no values"):
        parse(bare_job(3), "point 0 d1_0=1e-11\npoint 2 d1_0=1e-11\n")
    with pytest.raises(CharError, match=r"^TINV_X1 A_Z_0 point 0: ngspice printed no values"):
        parse(bare_job(1), "")


# runs of ngspice

def test_failing_ngspice_names_cell_and_deck(monkeypatch, tmp_path):
    standin(monkeypatch, "Error: a stand-in that fails", status=1)
    with pytest.raises(CharError, match=r"^TINV_X1 A_Z_0: ngspice ended with status 1"):
        run_one(bare_job(1), tmp_path / "run")
    assert "a stand-in that fails" in (tmp_path / "run" / "ngspice.out").read_text()


def test_deck_with_fatal_error_names_cell_and_deck(tmp_path):
    job = bare_job(1)
    job.text = f"* no such include\n.include {tmp_path / 'missing.spice'}\n.control\nop\necho point 0\nquit\n.endc\n.end\n"
    with pytest.raises(CharError, match=r"^TINV_X1 A_Z_0: ngspice ended with status [1-9]"):
        run_one(job, tmp_path / "run")


def test_deck_with_an_ignored_line_fails(monkeypatch, tmp_path):
    job = one_point_job(monkeypatch, cells.TINV_X1.arcs[0])
    job.text = job.text.replace("cload_0 out_0 0 {load}", "cload_0 out_0")
    with pytest.raises(CharError, match=r"^TINV_X1 A_Z_0"):
        run_one(job, tmp_path / "run")


def test_missing_value_names_cell_deck_and_point(monkeypatch, tmp_path):
    job = one_point_job(monkeypatch, cells.TINV_X1.arcs[0])
    standin(monkeypatch, "point 0 s1_0=1e-11 q1_0=0 l1_0=0 d2_0=1e-11 s2_0=1e-11 q2_0=0 l2_0=0")
    with pytest.raises(CharError, match=r"^TINV_X1 A_Z_0 point 0: .*d1_0"):
        run_one(job, tmp_path / "run")


def test_unset_kit_root_fails_with_its_name(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CharError, match="PDK_ROOT"):
        run_one(bare_job(1), tmp_path / "run")


def test_delay_that_never_crosses_half_supply_fails(monkeypatch, tmp_path):
    enabled = run_one(one_point_job(monkeypatch, cells.TINV_X1.arcs[0]), tmp_path / "enabled")
    for out in ("rise", "fall"):
        assert len(enabled[out]) == 1 and enabled[out][0][0] > 0, enabled

    disabled = cells.Arc("A", "combinational", "negative_unate", ({"EN": 0},))
    with pytest.raises(CharError, match=r"^TINV_X1 A_Z_0 point 0: d1_0 is '', not a number"):
        run_one(one_point_job(monkeypatch, disabled), tmp_path / "disabled")


# netlists and corners

def test_missing_netlist_names_the_cell(tmp_path):
    with pytest.raises(CharError, match=r"^TINV_X1: no extracted netlist .*TINV_X1\.spice"):
        char_main.jobs_of(cells.TINV_X1, corner("tt"), tmp_path / "TINV_X1.spice")


def main_arguments(tmp_path, corner_name="tt"):
    return ["--corner", corner_name, "--out", str(tmp_path / "out.lib"), "--limits", str(LIMITS),
            "--netlists", str(tmp_path), "--lef", str(ROOT / "lef" / "bosk.lef"), "--work", str(tmp_path / "work"),
            "--cells", "TINV_X1", "--jobs", "1"]


def test_main_without_netlist_fails(tmp_path, capsys):
    assert char_main.main(main_arguments(tmp_path)) != 0
    err = capsys.readouterr().err
    assert err.startswith("char: TINV_X1: no extracted netlist"), err
    assert not (tmp_path / "out.lib").exists()


def test_main_with_netlist_lacking_the_cell_fails(tmp_path, capsys):
    (tmp_path / "TINV_X1.spice").write_text("* no subcircuit\n.subckt MUX2_X1 A0 A1 S X VDD VSS\n.ends\n")
    assert char_main.main(main_arguments(tmp_path)) != 0
    assert capsys.readouterr().err.startswith("char: TINV_X1: ")


def test_corner_absent_from_limits_fails(tmp_path, capsys):
    with pytest.raises(CharError, match="0 corners named 'nokit'"):
        corner("nokit")
    assert char_main.main(main_arguments(tmp_path, "nokit")) != 0
    assert capsys.readouterr().err.startswith("char: ")


# worst, least and greatest

def test_slowest_takes_the_larger_delay_in_both_orders():
    slow, fast = (2e-10, 1e-11, 1e-15), (1e-10, 9e-11, 9e-15)
    assert tables.slowest([slow, fast]) == slow
    assert tables.slowest([fast, slow]) == slow


def printed_values(sides, delays, energies):
    """49 points of two-edge figures for each side state, with each side's delay and supply charge."""
    values = {}
    for k in range(sides):
        for edge in (1, 2):
            values.update({f"d{edge}_{k}": delays[k], f"s{edge}_{k}": 1e-11 * (k + 1),
                           f"q{edge}_{k}": -energies[k], f"l{edge}_{k}": 0.0})
    return [values] * len(tables.TABLE_POINTS)


@pytest.mark.parametrize("slower", [0, 1])
def test_combinational_table_takes_the_slower_side_state(slower):
    cell = cells.MUX2_X1
    arc = cell.arcs[0]
    assert len(arc.sides) == 2
    ports = decks.ports_of((ROOT / "cells" / cell.name / f"{cell.name}.cdl").read_text(), cell.name)
    job = tables.combinational(cell, corner("tt"), Path("MUX2_X1.spice"), ports, arc, 0)
    delays = [1e-10, 1e-10]
    delays[slower] = 3e-10
    table = job.read(printed_values(2, delays, [1e-15, 1e-15]))
    for out in ("rise", "fall"):
        assert len(table[out]) == 49
        assert {figures[:2] for figures in table[out]} == {(3e-10, 1e-11 * (slower + 1))}


@pytest.mark.parametrize("larger", [0, 1])
def test_passive_energy_takes_the_larger_side_state(larger):
    cell = cells.MUX2_X1
    ports = decks.ports_of((ROOT / "cells" / cell.name / f"{cell.name}.cdl").read_text(), cell.name)
    job = tables.passive(cell, corner("tt"), Path("MUX2_X1.spice"), ports, "A0")
    charges = [1e-15, 1e-15]
    charges[larger] = 4e-15
    values = {}
    for k in range(2):
        for edge in (1, 2):
            values.update({f"q{edge}_{k}": -charges[k], f"l{edge}_{k}": 0.0})
    table = job.read([values] * len(tables.SLEW_POINTS))
    for into in ("rise", "fall"):
        assert table[into] == pytest.approx([1.2 * 4e-15] * 7, rel=1e-9, abs=0)


def side(pin_levels, rise, fall):
    return {"side": pin_levels, "rise": rise * 1e-12, "fall": fall * 1e-12}


def tinv_figures(leakage, capacitance):
    arc = {"rise": [(1e-10, 1e-10, 1e-15)] * 49, "fall": [(1e-10, 1e-10, 1e-15)] * 49}
    base = {"A": [side({"EN": 0}, 0.002, 0.002), side({"EN": 1}, 0.002, 0.002)],
            "EN": [side({"A": 0}, 0.003, 0.003), side({"A": 1}, 0.003, 0.003)],
            "Z": [side({"A": 0, "EN": 0}, 0.004, 0.004), side({"A": 1, "EN": 0}, 0.004, 0.004)]}
    return {"arcs": [arc] * len(cells.TINV_X1.arcs),
            "passive": {"A": {"rise": [0.0] * 7, "fall": [0.0] * 7}},
            "capacitance": dict(base, **capacitance),
            "leakage": [(state, watts * 1e-12) for state, watts in zip(cells.TINV_X1.leakage_states(), leakage)]}


def written_cell(figures):
    text = liberty.library_text(corner("tt"), [(cells.TINV_X1, 12.7008, figures)])
    return liberty_read.parse(text).one("cell", "TINV_X1")


@pytest.mark.parametrize("worst", [0, 5])
def test_cell_leakage_is_the_worst_state(worst):
    leakage = [10.0] * 6
    leakage[worst] = 99.5
    cell = written_cell(tinv_figures(leakage, {}))
    assert float(cell.attributes["cell_leakage_power"]) == 99.5
    assert [float(g.attributes["value"]) for g in cell.find("leakage_power")] == leakage


@pytest.mark.parametrize("order", [1, -1])
def test_input_capacitance_takes_the_larger_side_state(order):
    caps = {"A": [side({"EN": 0}, 0.001, 0.0011), side({"EN": 1}, 0.003, 0.0031)][::order],
            "EN": [side({"A": 0}, 0.005, 0.002), side({"A": 1}, 0.001, 0.004)][::order],
            "Z": [side({"A": 0, "EN": 0}, 0.006, 0.001), side({"A": 1, "EN": 0}, 0.002, 0.007)][::order]}
    cell = written_cell(tinv_figures([1.0] * 6, caps))
    a, en, z = (cell.one("pin", name).attributes for name in ("A", "EN", "Z"))
    assert (a["capacitance"], a["rise_capacitance"], a["fall_capacitance"]) == ("0.0031", "0.003", "0.0031")
    assert (en["capacitance"], en["rise_capacitance"], en["fall_capacitance"]) == ("0.005", "0.005", "0.004")
    assert z["capacitance"] == "0.007"


def output_tables(cell, pin):
    """Every table of the output's timing and internal_power groups."""
    output = cell.one("pin", pin)
    return [table for group in output.find("timing") + output.find("internal_power") for table in group.groups]


def load_index(table):
    return [float(v) for v in table.complex["index_2"][0][0].split(",")]


def test_three_state_tables_are_indexed_on_the_load_with_z():
    caps = {"Z": [side({"A": 0, "EN": 0}, 0.006, 0.001), side({"A": 1, "EN": 0}, 0.002, 0.007)]}
    cell = written_cell(tinv_figures([1.0] * 6, caps))
    found = output_tables(cell, "Z")

    # three timing groups of four tables, and the power of A and of the enable edge
    assert len(found) == 3 * 4 + 2 * 2
    for table in found:
        assert load_index(table) == pytest.approx([load + 0.007 for load in decks.LOADS_PF], abs=1e-9), table.kind

        # values as characterised, a delay or transition of 0.1 ns or an energy of 0.001 pJ
        assert table.values()[0][0] in (0.1, 0.001)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_committed_liberty_indexes_only_three_state_outputs_with_their_capacitance(corner_name):
    top = liberty_read.parse(LIBERTIES[corner_name].read_text())
    for name, cell in cells.ALL.items():
        group = top.one("cell", name)
        own = float(group.one("pin", cell.output).attributes.get("capacitance", 0))
        assert (own > 0) == bool(getattr(cell, "three_state", ""))
        tables = [t for t in output_tables(group, cell.output) if "index_2" in t.complex]
        assert tables
        for table in tables:
            assert load_index(table) == pytest.approx([load + own for load in decks.LOADS_PF], abs=1e-6), (name, table.kind)


# states and functions of the cells

def test_tinv_leakage_states_hold_a_disabled_output_at_each_rail():
    states = cells.TINV_X1.leakage_states()
    expected = [{"A": a, "EN": 1} for a in (0, 1)] + [{"A": a, "EN": 0, "Z": z} for a in (0, 1) for z in (0, 1)]
    assert len(states) == 6
    assert sorted(map(sorted, map(dict.items, states))) == sorted(map(sorted, map(dict.items, expected)))


def test_mux_leakage_states_are_its_input_states():
    assert cells.MUX2_X1.leakage_states() == cells.MUX2_X1.states()
    assert len({tuple(sorted(s.items())) for s in cells.MUX2_X1.states()}) == 8


# The cells' Verilog models: notif1 (Z, A, EN), bufif1 (Z, A, EN) and X = S ? A1 : A0; None is high impedance
MODELS = {
    "TINV_X1": lambda s: (1 - s["A"]) if s["EN"] else None,
    "EBUF_X8": lambda s: s["A"] if s["EN"] else None,
    "MUX2_X1": lambda s: s["A1"] if s["S"] else s["A0"],
}


@pytest.mark.parametrize("name", sorted(MODELS))
def test_evaluate_matches_the_verilog_model_on_every_state(name):
    cell = cells.CELLS[name]
    every = [dict(zip(cell.inputs, levels)) for levels in product((0, 1), repeat=len(cell.inputs))]
    assert sorted(map(sorted, map(dict.items, cell.states()))) == sorted(map(sorted, map(dict.items, every)))
    for state in every:
        assert cell.evaluate(state) == MODELS[name](state), state


# Liberty

@pytest.mark.parametrize("name, expected", [("tt", "bosk_typ_1p20V_25C"), ("ss", "bosk_slow_1p08V_125C")])
def test_library_name_of_each_corner(name, expected):
    assert liberty.library_name(corner(name)) == expected


def parsed_table(values):
    text = f"library (shape) {{\n  cell (shape) {{\n{liberty.table('cell_rise', 'TIMING_DELAY_7x7ds1', values, 4)}\n  }}\n}}\n"
    return liberty_read.parse(text).one("cell").one("cell_rise")


def test_table_of_49_values_is_seven_rows_in_slew_order():
    values = [float(v) for v in range(49)]
    table = parsed_table(values)
    assert table.values() == [values[r * 7:(r + 1) * 7] for r in range(7)]
    assert table.complex["index_1"] == [[liberty.INDEX_1]]
    assert table.complex["index_2"] == [[liberty.INDEX_2]]


def test_table_of_7_values_is_one_row():
    values = [float(v) for v in range(7)]
    table = parsed_table(values)
    assert table.values() == [values]
    assert table.complex["index_1"] == [[liberty.INDEX_1]]
    assert "index_2" not in table.complex


@pytest.mark.parametrize("count", [48, 8])
def test_table_of_another_count_fails(count):
    with pytest.raises(Exception):
        liberty.table("cell_rise", "TIMING_DELAY_7x7ds1", [0.0] * count, 4)


HEADER_ATTRIBUTES = [
    "current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit",
    "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_derate_from_library", "nom_voltage", "nom_temperature",
]
TEMPLATES = [("power_lut_template", "POWER_7x7ds1"), ("lu_table_template", "TIMING_DELAY_7x7ds1"),
             ("power_lut_template", "passive_POWER_7x1ds1")]


def template_of(library, kind, name):
    group = library.one(kind, name)
    indexes = {key: [[float(v) for v in arguments[0].split(",")] for arguments in args] for key, args in group.complex.items()}
    return group.attributes, indexes


@pytest.mark.parametrize("name, kit_name", [("tt", "sg13g2_stdcell_typ_1p20V_25C"),
                                            ("ss", "sg13g2_stdcell_slow_1p08V_125C")])
def test_header_matches_the_kit_liberty(name, kit_name):
    kit = liberty_read.parse((kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"{kit_name}.lib").read_text())
    ours = liberty_read.parse(liberty.library_text(corner(name), []))
    assert ours.args[0].split("_", 1)[1] == kit.args[0].split("_", 2)[2]
    assert ours.complex["capacitive_load_unit"] == kit.complex["capacitive_load_unit"] == [["1", "pf"]]
    for attribute in HEADER_ATTRIBUTES:
        assert attribute in kit.attributes, attribute
        assert ours.attributes.get(attribute) == kit.attributes[attribute], attribute
    for kind, template in TEMPLATES:
        assert template_of(ours, kind, template) == template_of(kit, kind, template), template


# MUX2_X1 input capacitance against its select

def ratio(first, second):
    if not (first > 0 and second > 0):
        raise ValueError(f"capacitances {first} and {second} are not both positive")
    return max(first, second) / min(first, second)


def within_factor(first, second):
    return ratio(first, second) <= CAPACITANCE_FACTOR


@pytest.mark.parametrize("first, second", [(1.0, 1.3499), (1.3499, 1.0), (1.0, 1.35), (2e-3, 2e-3)])
def test_ratio_just_inside_the_factor(first, second):
    assert within_factor(first, second)


@pytest.mark.parametrize("first, second", [(1.0, 1.3501), (1.3501, 1.0), (1.0, 3.0)])
def test_ratio_just_past_the_factor(first, second):
    assert not within_factor(first, second)


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, -1.0)])
def test_ratio_of_a_capacitance_that_is_not_positive_fails(first, second):
    with pytest.raises(ValueError, match="not both positive"):
        ratio(first, second)


def capacitance_by_select(report, cell, pin):
    """The pin's capacitance in pF with S at 0 and at 1: the larger of rise and fall, over the other inputs' states."""
    entries = report.get(cell, {}).get("capacitance_pf", {}).get(pin)
    if not entries:
        raise ValueError(f"{cell} {pin}: the report holds no capacitance")
    found = {}
    for entry in entries:
        level = entry["side"]["S"]
        found[level] = max(found.get(level, 0.0), entry["rise"], entry["fall"])
    if sorted(found) != [0, 1]:
        raise ValueError(f"{cell} {pin}: the report holds S at {sorted(found)} only")
    return found


def test_capacitance_by_select_takes_the_larger_of_each_state():
    report = {"MUX2_X1": {"capacitance_pf": {"A0": [
        {"side": {"A1": 0, "S": 0}, "rise": 1.0, "fall": 2.0}, {"side": {"A1": 1, "S": 0}, "rise": 3.0, "fall": 1.0},
        {"side": {"A1": 1, "S": 1}, "rise": 1.0, "fall": 5.0}, {"side": {"A1": 0, "S": 1}, "rise": 4.0, "fall": 1.0}]}}}
    assert capacitance_by_select(report, "MUX2_X1", "A0") == {0: 3.0, 1: 5.0}


def test_capacitance_by_select_of_a_short_report_fails():
    one_state = {"MUX2_X1": {"capacitance_pf": {"A0": [{"side": {"A1": 0, "S": 0}, "rise": 1.0, "fall": 1.0}]}}}
    with pytest.raises(ValueError, match=r"MUX2_X1 A0: the report holds S at \[0\] only"):
        capacitance_by_select(one_state, "MUX2_X1", "A0")
    with pytest.raises(ValueError, match="MUX2_X1 A1: the report holds no capacitance"):
        capacitance_by_select(one_state, "MUX2_X1", "A1")


@pytest.mark.parametrize("name", CORNERS)
def test_mux_data_capacitance_with_select(name):
    report = json.loads(REPORTS[name].read_text())
    library = liberty_read.parse(LIBERTIES[name].read_text())
    for pin in ("A0", "A1"):
        by_select = capacitance_by_select(report, "MUX2_X1", pin)
        print(f"{name} MUX2_X1 {pin}: {by_select[0]:.6g} pF with S at 0, {by_select[1]:.6g} pF with S at 1, "
              f"ratio {ratio(by_select[0], by_select[1]):.4f}")
        assert within_factor(by_select[0], by_select[1]), (name, pin, by_select)
        written = float(library.one("cell", "MUX2_X1").one("pin", pin).attributes["capacitance"])
        assert written == pytest.approx(max(by_select.values()), rel=1e-6, abs=0), (name, pin)


# transient budget

def transients(cell, corner_name):
    """Transients of a cell's decks. The count does not depend on the devices, so the cell's hand-written CDL
    stands in for its extracted netlist."""
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    return sum(job.transients for job in char_main.jobs_of(cells.ALL[cell], corner(corner_name), cdl))


def over_budget(counts):
    """A line for each cell whose count passes its budget or that has none."""
    lines = []
    for cell, count in counts.items():
        if cell not in TRANSIENT_BUDGETS:
            lines.append(f"{cell}: {count} transients and no budget")
        elif count > TRANSIENT_BUDGETS[cell]:
            lines.append(f"{cell}: {count} transients, budget {TRANSIENT_BUDGETS[cell]}")
    return lines


def test_every_characterised_cell_has_a_budget():
    assert sorted(TRANSIENT_BUDGETS) == sorted(cells.ALL)


@pytest.mark.parametrize("name", CORNERS)
def test_transients_within_budget(name):
    counts = {cell: transients(cell, name) for cell in cells.ALL}
    print(f"{name} transients: " + ", ".join(f"{cell} {count}" for cell, count in counts.items()))
    assert all(count > 0 for count in counts.values()), counts
    assert over_budget(counts) == []


def test_budget_table_read_and_refused():
    table = "Transient budget\n----------------\n\n.. list-table::\n\n   * - cell\n     - transients\n   * - TINV_X1\n     - 113\n"
    assert budgets_from(table) == {"TINV_X1": 113}
    with pytest.raises(ValueError, match="no section"):
        budgets_from("Budgets\n=======\n")
    with pytest.raises(ValueError, match="no table"):
        budgets_from("Transient budget\n----------------\n\nText without a table.\n")


def test_count_one_past_budget_fails():
    assert over_budget({"TINV_X1": 113, "MUX2_X1": 218}) == []
    assert over_budget({"TINV_X1": 114}) == ["TINV_X1: 114 transients, budget 113"]
    assert over_budget({"MUX2_X1": 219}) == ["MUX2_X1: 219 transients, budget 218"]
    assert over_budget({"nokit": 1}) == ["nokit: 1 transients and no budget"]
