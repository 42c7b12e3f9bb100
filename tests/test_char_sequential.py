"""Tests of the latch and flip-flop decks of char/sequential.py and their Liberty."""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT))

from char import __main__ as char_main  # noqa: E402
from char import cells, decks, liberty, liberty_read, sequential, tables  # noqa: E402
from char.run import CharError  # noqa: E402

LIMITS = ROOT / "signoff" / "bosk.limits.toml"
CELLS = [cells.DLAT_C2MOS_X1, cells.DFF_TGMS_X1]


def corner():
    return char_main.corner_of(LIMITS, "tt")


def search(cell, which="setup", edge="rise"):
    cdl = ROOT / "cells" / cell.name / f"{cell.name}.cdl"
    ports = decks.ports_of(cdl.read_text(), cell.name)
    return sequential.constraint(cell, corner(), cdl, ports, which, edge)


def printed(count, **changes):
    values = [{"good": 50e-12 + k * 1e-12, "bad": 49e-12 + k * 1e-12, "reference": 2e-10, "okgood": 1, "okbad": 1}
              for k in range(count)]
    for index, fields in changes.items():
        values[int(index[1:])].update(fields)
    return values


# search order and bracket

def test_each_grid_point_follows_a_neighbour():
    points = sequential.constraint_points()
    assert len(points) == len(sequential.CONSTRAINT_SLEWS_NS) ** 2
    assert {(i, j) for i, j, _, _ in points} == {(i, j) for i in range(4) for j in range(4)}
    for before, point in zip(points, points[1:]):
        assert abs(before[0] - point[0]) + abs(before[1] - point[1]) == 1, (before, point)


def test_bracket_widens_with_either_ramp():
    points = sequential.constraint_points()
    assert sequential.bracket_half_width(None, points[0]) is None
    same = sequential.bracket_half_width(points[0], points[0])
    assert same == pytest.approx(sequential.WIDEN_S)
    clock = sequential.bracket_half_width((0, 0, 0.0186, 0.0186), (0, 1, 0.0186, 0.51636))
    data = sequential.bracket_half_width((0, 0, 0.0186, 0.0186), (1, 0, 0.51636, 0.0186))
    assert clock == pytest.approx(data)
    assert clock == pytest.approx(sequential.WIDEN_S + (0.51636 - 0.0186) * 1e-9 / 0.6 / 2)


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
@pytest.mark.parametrize("which", ["setup", "hold"])
def test_search_reads_the_working_end_in_grid_order(cell, which):
    job = search(cell, which)
    values = printed(16)
    table = job.read(values)
    for (i, j, _, _), value in zip(sequential.constraint_points(), values):
        assert table[i][j] == value["good"]


@pytest.mark.parametrize("flag, message", [("okgood", "fails at the working end"), ("okbad", "works at the failing end")])
def test_search_whose_bracket_does_not_hold_fails(flag, message):
    job = search(cells.DFF_TGMS_X1)
    with pytest.raises(CharError, match=message):
        job.read(printed(16, p5={flag: 0}))


def test_search_transients_count_the_repeats():
    per_point = 2 + sequential.SEARCH_STEPS
    assert search(cells.DFF_TGMS_X1, "setup").transients == 16 * (per_point + 1)
    assert search(cells.DFF_TGMS_X1, "hold").transients == 16 * (per_point + 1)
    assert search(cells.DLAT_C2MOS_X1, "hold").transients == 16 * per_point


def test_flip_flop_hold_stores_the_other_value_and_latch_hold_the_same():
    flip_flop = search(cells.DFF_TGMS_X1, "hold", "rise").text
    assert ".ic v(xdut_0.ma)=1.2 v(xdut_0.mb)=0 v(xdut_0.sa)=1.2 v(xdut_0.sb)=0" in flip_flop
    assert "meas tran qx max v(out_0) from=$&settled" in flip_flop
    latch = search(cells.DLAT_C2MOS_X1, "hold", "rise").text
    assert ".ic v(xdut_0.m)=1.2 v(xdut_0.mb)=0" in latch
    assert "meas tran qx max v(out_0) from=1e-10" in latch


def test_transient_count_of_nested_blocks_and_refused_loops():
    job = tables.Job("X", "y", "tran 1 2\nrepeat 3\nif a > 1\ntran 1 2\nend\nrepeat 2\ntran 1 2\nend\nend\n", [], None)
    assert job.transients == 1 + 3 + 6
    loop = tables.Job("X", "y", "while a < 1\ntran 1 2\nend\n", [], None)
    with pytest.raises(ValueError, match="no fixed count"):
        loop.transients


def test_setup_deck_judges_growth_and_hold_deck_disturbance():
    setup = search(cells.DFF_TGMS_X1, "setup", "rise").text
    assert "let tq = tstart + 1.1*reference" in setup
    assert "let pass = qat gt 0.6" in setup
    hold = search(cells.DFF_TGMS_X1, "hold", "fall").text
    assert "meas tran qx min" in hold and "let pass = qx gt 1.08" in hold
    # a control line with > or < would be read as a redirection by ngspice
    for text in (setup, hold):
        assert not [line for line in text.splitlines() if line.startswith("let ") and (">" in line or "<" in line)]


def test_latch_setup_starts_from_data_and_flip_flop_from_clock():
    assert "meas tran tstart when v(d_0)" in search(cells.DLAT_C2MOS_X1).text
    assert "meas tran tstart when v(clk_0)" in search(cells.DFF_TGMS_X1).text


# states

def test_latch_states_leave_out_a_transparent_latch_holding_the_other_value():
    states = cells.DLAT_C2MOS_X1.states()
    assert len(states) == 6
    assert all(stored == levels["D"] for levels, stored in states if levels["GATE"])
    assert sorted(cells.DLAT_C2MOS_X1.when(*s) for s in states) == sorted(
        ["!GATE&!D&!Q", "!GATE&D&!Q", "!GATE&!D&Q", "!GATE&D&Q", "GATE&!D&!Q", "GATE&D&Q"])


def test_flip_flop_has_every_state():
    assert len(cells.DFF_TGMS_X1.states()) == 8


@pytest.mark.parametrize("clock, data, stored, expected", [
    (0, 1, 0, {"ma": 0, "mb": 1, "sa": 0, "sb": 1}),
    (1, 1, 0, {"ma": 1, "mb": 0, "sa": 0, "sb": 1}),
    (1, 0, 1, {"ma": 0, "mb": 1, "sa": 1, "sb": 0}),
])
def test_flip_flop_storage_follows_the_open_latch(clock, data, stored, expected):
    assert cells.DFF_TGMS_X1.storage({"D": data, "CLK": clock}, stored) == expected


def test_latch_storage_follows_d_while_open():
    assert cells.DLAT_C2MOS_X1.storage({"D": 1, "GATE": 1}, 1) == {"m": 0, "mb": 1}
    assert cells.DLAT_C2MOS_X1.storage({"D": 1, "GATE": 0}, 0) == {"m": 1, "mb": 0}


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_write_sequence_ends_at_the_state(cell):
    for levels, stored in cell.states():
        data, clock = sequential.write_sequence(cell, levels, stored, 1.2)
        assert data[-1][1] == levels[cell.data] * 1.2
        assert clock[-1][1] == levels[cell.clock] * 1.2
        assert data[0][1] == stored * 1.2
        # the last clock edge comes before D moves to its level
        assert clock[-1][0] < data[-2][0] or levels[cell.clock] == 1


def test_storage_nodes_are_nets_of_the_schematic():
    for cell in CELLS:
        text = (ROOT / "cells" / cell.name / f"{cell.name}.cdl").read_text()
        nets = {word.lower() for line in text.splitlines() if line.startswith("M") for word in line.split()[1:5]}
        for levels, stored in cell.states():
            assert set(cell.storage(levels, stored)) <= nets


# Liberty

def figures(cell):
    arc = {"rise": [(1e-10, 2e-11, 1e-15)] * 49, "fall": [(2e-10, 3e-11, 2e-15)] * 49}
    passive = {"rise": [1e-15] * 7, "fall": [2e-15] * 7}
    rows = [[(i * 4 + j) * 1e-12 for j in range(4)] for i in range(4)]
    out = {"clock": {"arc": arc, "passive": passive}, "passive": passive,
           "setup": {"rise": rows, "fall": rows}, "hold": {"rise": rows, "fall": rows},
           "capacitance": {pin: [{"side": {}, "rise": 2e-15, "fall": 3e-15}] for pin in cell.inputs},
           "leakage": [(s, 1e-10 * (k + 1)) for k, s in enumerate(cell.states())]}
    if cell.kind == "latch":
        out["data_arc"] = arc
    return out


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_sequential_liberty_reads_back(cell):
    text = liberty.library_text(corner(), [(cell, 10.0, figures(cell))])
    library = liberty_read.parse(text)
    written = library.one("cell", cell.name)
    edge = "falling" if cell.kind == "latch" else "rising"
    data = written.one("pin", cell.data)
    kinds = {t.attributes["timing_type"] for t in data.find("timing")}
    assert kinds == {f"setup_{edge}", f"hold_{edge}"}
    setup = [t for t in data.find("timing") if t.attributes["timing_type"] == f"setup_{edge}"][0]
    values = setup.one("rise_constraint").values()
    # rows are the data transition, columns the clock transition
    assert values[1][0] == pytest.approx(4e-3) and values[0][1] == pytest.approx(1e-3)
    assert float(written.attributes["cell_leakage_power"]) == pytest.approx(100 * len(cell.states()))
    assert written.attributes["cell_leakage_power"]
    state = written.find("latch" if cell.kind == "latch" else "ff")
    assert len(state) == 1
    clock = written.one("pin", cell.clock)
    assert clock.attributes["clock"] == "true"


def test_constraint_table_of_another_count_fails():
    with pytest.raises(ValueError, match="4 x 4"):
        liberty.table("rise_constraint", "CONSTRAINT_4x4", [0.0] * 15, 8)
