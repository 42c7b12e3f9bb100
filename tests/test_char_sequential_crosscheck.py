"""The committed typical Liberty of DLAT_C2MOS_X1 and DFF_TGMS_X1 against simulations of our own and against the
tdq bench's committed sweep. We compare the setup with the offset at which the cell stops capturing, found by a
bisection of our own with the old value written by the clock, one stored-value leakage state with an operating
point, and the Liberty's delays and setup with the bench's least tD-Q and its setup."""

import csv
import math
import sys
from functools import cache

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT))

import test_char_crosscheck as crosscheck  # noqa: E402
from char import liberty_read  # noqa: E402
from char.sweep import FLIP_FLOP, GROWTH, LATCH, Point, setup as sweep_setup, tdq_minimum  # noqa: E402
from test_char_crosscheck import CrossError, corner, deck, printed, run, within  # noqa: E402

LIBERTY = ROOT / "lib" / "bosk_typ_1p20V_25C.lib"
TDQ_TABLE = ROOT / "lib" / "tdq_typ_1p20V_25C.csv"
CASES = ROOT / "tests" / "cases" / "char_sequential_crosscheck"

# clock pin, the setup's timing type, sweep kind
CELLS = {
    "DLAT_C2MOS_X1": ("GATE", "setup_falling", LATCH),
    "DFF_TGMS_X1": ("CLK", "setup_rising", FLIP_FLOP),
}
EDGES = ("rise", "fall")

# The first constraint point and the load of the setup search and of the tdq bench
SLEW_NS = 0.0186
LOAD_PF = 0.0234


class ReadError(CrossError):
    pass


# Liberty

@cache
def library(path=LIBERTY):
    try:
        top = liberty_read.parse(path.read_text())
    except (OSError, liberty_read.LibertyError) as error:
        raise ReadError(f"{path.name}: {error}") from None
    conditions = [g.attributes for g in top.groups if g.kind == "operating_conditions"]
    at = [(float(c.get("voltage", "nan")), float(c.get("temperature", "nan"))) for c in conditions]
    if at != [(corner()["vdd"], corner()["temp"])]:
        raise ReadError(f"{path.name} is not at the tt corner")
    return top


def only(groups, what):
    if len(groups) != 1:
        raise ReadError(f"{len(groups)} {what}")
    return groups[0]


def cell_of(top, cell):
    return only(top.find("cell", cell), f"cells named {cell}")


def point_of(group, index, value):
    """The position of value in the table's index_1 or index_2, which must hold it exactly."""
    try:
        axis = [float(word) for word in group.complex[index][0][0].split(",")]
    except (KeyError, IndexError, ValueError):
        raise ReadError(f"{group.kind}: no readable {index}") from None
    if value not in axis:
        raise ReadError(f"{group.kind}: {index} {axis} does not hold {value}")
    return axis.index(value)


def value_at(table, first, second):
    """The table's value at an index point, from ns to s."""
    row, column = point_of(table, "index_1", first), point_of(table, "index_2", second)
    try:
        return table.values()[row][column] * 1e-9
    except (liberty_read.LibertyError, IndexError) as error:
        raise ReadError(f"{table.kind}: {error}") from None


def setup_of(top, cell, edge):
    """The setup of D's edge at the first constraint point, in s."""
    clock, timing_type, _ = CELLS[cell]
    pin = only(cell_of(top, cell).find("pin", "D"), f"pins D of {cell}")
    timing = only([g for g in pin.find("timing") if g.attributes.get("timing_type") == timing_type
                   and g.attributes.get("related_pin") == clock], f"{timing_type} timings of {cell} D")
    table = only(timing.find(f"{edge}_constraint"), f"{edge}_constraint tables of {cell} {timing_type}")
    return value_at(table, SLEW_NS, SLEW_NS)


def delay_of(top, cell, related, timing_type, name):
    """Q's delay at the first transition and the bench's load, in s."""
    pin = only(cell_of(top, cell).find("pin", "Q"), f"pins Q of {cell}")
    timing = only([g for g in pin.find("timing") if g.attributes.get("timing_type") == timing_type
                   and g.attributes.get("related_pin") == related], f"{timing_type} timings of {cell} Q from {related}")
    table = only(timing.find(name), f"{name} tables of {cell} Q from {related}")
    return value_at(table, SLEW_NS, LOAD_PF)


def leakage_state(top, cell, when):
    groups = [g for g in cell_of(top, cell).find("leakage_power") if g.attributes.get("when") == when]
    return float(only(groups, f"leakage_power groups of {cell} with when {when}").attributes["value"])


# tdq table

TDQ_COLUMNS = ["cell", "data_edge", "offset_ps", "clock_to_q_ps", "captured"]


def tdq_sweep(path, cell, edge):
    """The sweep of one cell and data edge from the bench's table, as points in s."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReadError(f"{path.name}: {error}") from None
    rows = [(number, next(csv.reader([line]), [])) for number, line in enumerate(lines, 1) if not line.startswith("#")]
    if not rows or rows[0][1] != TDQ_COLUMNS:
        raise ReadError(f"{path.name}: the header is not {','.join(TDQ_COLUMNS)}")
    points = []
    for number, row in rows[1:]:
        if len(row) != len(TDQ_COLUMNS):
            raise ReadError(f"{path.name} line {number}: {len(row)} fields")
        if row[0] != cell or row[1] != edge:
            continue
        try:
            offset = float(row[2])
            delay = float(row[3]) if row[3] else None
        except ValueError:
            raise ReadError(f"{path.name} line {number}: {row[2]!r} or {row[3]!r} is not a number") from None
        if not math.isfinite(offset) or (delay is not None and not math.isfinite(delay)):
            raise ReadError(f"{path.name} line {number}: not a finite number")
        if row[4] not in ("0", "1") or (row[4] == "1") != (delay is not None):
            raise ReadError(f"{path.name} line {number}: captured is {row[4]!r} with clock-to-Q {row[3]!r}")
        points.append(Point(offset * 1e-12, None if delay is None else delay * 1e-12))
    if not points:
        raise ReadError(f"{path.name} holds no rows of {cell} {edge}")
    if len({p.offset for p in points}) != len(points):
        raise ReadError(f"{path.name}: an offset of {cell} {edge} is given twice")
    return points


def spacing_at(points, offset):
    """The distance between the sweep's offsets on either side of offset."""
    below = [p.offset for p in points if p.offset <= offset]
    above = [p.offset for p in points if p.offset > offset]
    if not below or not above:
        raise CrossError(f"offset {offset:.4g} s is outside the sweep")
    return min(above) - max(below)


# capture boundary

RAMP_S = SLEW_NS * 1e-9 / 0.6
# The latch opens and the flip-flop's CLK pulse loads the old value at LOAD_S, and the measured clock edge crosses
# 50% at EDGE_S. Q must hold the old value at OLD_AT_S, before the latest D edge begins.
LOAD_S = 0.1e-9
PULSE_END_S = 0.5e-9
EDGE_S = 1.2e-9
OLD_AT_S = 0.8e-9
STOP_S = EDGE_S + 1e-9
LARGEST_STEP_S = 5e-12
# The first bracket of the search. Every copy fails with D on the clock edge and captures 0.3 ns before it.
BRACKET_S = (0.0, 0.3e-9)
COPIES = 7
ROUNDS = 3


def capture_sources(cell, offsets):
    """Sources and instances of one copy for each offset of D rising before the clock edge."""
    clock = CELLS[cell][0]
    vdd = corner()["vdd"]
    half = RAMP_S / 2
    if CELLS[cell][2] == LATCH:
        times = [(0, 0), (LOAD_S - half, 0), (LOAD_S + half, vdd), (EDGE_S - half, vdd), (EDGE_S + half, 0)]
    else:
        times = [(0, 0), (LOAD_S - half, 0), (LOAD_S + half, vdd), (PULSE_END_S - half, vdd),
                 (PULSE_END_S + half, 0), (EDGE_S - half, 0), (EDGE_S + half, vdd)]
    body = [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
            f"vclock clock 0 pwl({' '.join(f'{t:.6g} {v:g}' for t, v in times)})"]
    instances = []
    for k, offset in enumerate(offsets):
        start = EDGE_S - offset - half
        body += [f"vd_{k} d_{k} 0 pwl(0 0 {start:.6g} 0 {start + RAMP_S:.6g} {vdd:g})", f"cq_{k} q_{k} 0 {LOAD_PF:g}p"]
        instances.append({"D": f"d_{k}", clock: "clock", "Q": f"q_{k}", "VDD": "vdd", "VSS": "vss"})
    return body, instances


def captures(cell, offsets, folder):
    """For each offset, whether Q ends within 10% of VDD of the new value, from one transient."""
    body, instances = capture_sources(cell, offsets)
    control = [f"tran 1p {STOP_S:.6g} 0 {LARGEST_STEP_S:.4g}"]
    names = []
    for k in range(len(offsets)):
        control += [f"meas tran old_{k} find v(q_{k}) at={OLD_AT_S:.6g}",
                    f"meas tran end_{k} find v(q_{k}) at={STOP_S - 1e-12:.6g}",
                    f"echo xcheck old_{k}=$&old_{k} end_{k}=$&end_{k}"]
        names += [f"old_{k}", f"end_{k}"]
    values = printed(run(folder, deck(f"{cell} capture of D rising", cell, body, control, instances)), names)
    return judged(cell, offsets, values)


def judged(cell, offsets, values):
    """Whether Q captured at each offset, from the printed levels of Q before the D edge and at the end."""
    vdd = corner()["vdd"]
    out = []
    for k, offset in enumerate(offsets):
        if values[f"old_{k}"] > 0.1 * vdd:
            raise CrossError(f"{cell} at offset {offset:.4g} s: Q is at {values[f'old_{k}']:.4g} V before D rises, "
                             "so the clock did not write the old value")
        out.append(values[f"end_{k}"] >= 0.9 * vdd)
    return out


def boundary(judge, fails, works, copies, rounds):
    """The bracket (failing, capturing offset) around the change from failing to capturing. Each round judges
    copies offsets evenly spaced inside the bracket, and the first one judges both ends as well."""
    for round in range(rounds):
        inner = [fails + (works - fails) * k / (copies + 1) for k in range(1, copies + 1)]
        offsets = [fails] + inner + [works] if round == 0 else inner
        results = judge(offsets)
        if len(results) != len(offsets):
            raise CrossError(f"{len(results)} results for {len(offsets)} offsets")
        if round == 0 and (results[0] or not results[-1]):
            raise CrossError(f"Q does not fail at {fails:.4g} s and capture at {works:.4g} s")
        passed = [o for o, result in zip(offsets, results) if result]
        failed = [o for o, result in zip(offsets, results) if not result]
        if passed and failed and min(passed) < max(failed):
            raise CrossError(f"Q captures at {min(passed):.4g} s but fails at the longer {max(failed):.4g} s")
        works = min([works] + passed)
        fails = max([fails] + failed)
    return fails, works


# stored-value leakage

# A state with Q high stored where the clock holds, and the levels of the storage nodes in it
STORED_STATES = {
    "DLAT_C2MOS_X1": ("!GATE&!D&Q", {"m": 0, "mb": 1}),
    "DFF_TGMS_X1": ("!CLK&D&Q", {"ma": 0, "mb": 1, "sa": 1, "sb": 0}),
}


def operating_point_leakage(cell, folder):
    """Power of every source at the operating point of the stored state, in pW. The storage nodes get .nodeset
    hints, and the point that ngspice settles at must hold them and Q within 10% of VDD."""
    vdd = corner()["vdd"]
    when, storage = STORED_STATES[cell]
    levels = crosscheck.levels_of(when)
    sources = {"vvdd": ("vdd", vdd), "vvss": ("vss", 0.0)}
    sources.update({f"v{pin.lower()}": (pin.lower(), vdd * level) for pin, level in levels.items() if pin != "Q"})
    body = [f"{name} {node} 0 {level:g}" for name, (node, level) in sources.items()]
    nodes = {f"xdut_0.{node}": level for node, level in storage.items()}
    nodes["q"] = levels["Q"]
    body.append(".nodeset " + " ".join(f"v({node})={vdd * level:g}" for node, level in nodes.items()))
    control = ["op"] + [f"let current_{name} = i({name})" for name in sources]
    control += [f"let node_{k} = v({node})" for k, node in enumerate(nodes)]
    control.append("echo xcheck " + " ".join([f"{name}=$&current_{name}" for name in sources]
                                             + [f"node_{k}=$&node_{k}" for k in range(len(nodes))]))
    values = printed(run(folder, deck(f"{cell} leakage {when}", cell, body, control)),
                     list(sources) + [f"node_{k}" for k in range(len(nodes))])

    for k, (node, level) in enumerate(nodes.items()):
        if abs(values[f"node_{k}"] - vdd * level) > 0.1 * vdd:
            raise CrossError(f"{cell} {when}: {node} settles at {values[f'node_{k}']:.4g} V, not {vdd * level:g} V")
    currents = {name: values[name] for name in sources}
    if abs(sum(currents.values())) > 0.01 * max(abs(i) for i in currents.values()):
        raise CrossError(f"{cell} {when}: the source currents {currents} do not sum to zero")
    return -sum(level * currents[name] for name, (node, level) in sources.items()) * 1e12


# setup against the capture boundary

# The Liberty's setup is taken where the delay has grown by 10%, before Q fails. It lay 36% (latch) and 43%
# (flip-flop) above the offset from which Q captures, and we allow up to 60%. A doubled setup would lie 172% and
# 185% above that offset and a halved one below it. A setup taken against the other clock edge would be negative,
# because the latch, or the flip-flop's master, opens on that edge and takes D after it, so it fails the lower bound.
SETUP_ABOVE_BOUNDARY = 0.6


def setup_fits(setup, works):
    return works < setup <= (1 + SETUP_ABOVE_BOUNDARY) * works


def capture_boundary(cell, folder):
    rounds = []

    def judge(offsets):
        rounds.append(offsets)
        return captures(cell, offsets, folder / f"round_{len(rounds)}")

    return boundary(judge, *BRACKET_S, COPIES, ROUNDS)


@pytest.mark.parametrize("cell", CELLS)
def test_setup_lies_above_the_capture_boundary(cell, tmp_path):
    fails, works = capture_boundary(cell, tmp_path)
    setup = setup_of(library(), cell, "rise")
    assert setup_fits(setup, works), \
        f"{cell}: setup {setup * 1e12:.2f} ps in the Liberty, Q fails at {fails * 1e12:.2f} ps " \
        f"and captures at {works * 1e12:.2f} ps"
    assert not setup_fits(2 * setup, works) and not setup_fits(setup / 2, works)


# stored-value leakage

# The Liberty's figure is the mean over the last tenth of a 100 us transient, by which time the nodes between two
# off devices have settled, and it met the operating point within 0.001%. We allow 2%, which leaves the nearest
# other state of each cell outside (4.5% away for the latch, 6.0% for the flip-flop).
LEAKAGE_TOLERANCE = 0.02


@pytest.mark.parametrize("cell", STORED_STATES)
def test_stored_state_leakage_against_an_operating_point(cell, tmp_path):
    when = STORED_STATES[cell][0]
    found = operating_point_leakage(cell, tmp_path)
    expected = leakage_state(library(), cell, when)
    assert within(found, expected, LEAKAGE_TOLERANCE), \
        f"{cell} {when}: {found:.6g} pW at the operating point, {expected} pW in the Liberty"

    groups = cell_of(library(), cell).find("leakage_power")
    others = {g.attributes["when"]: float(g.attributes["value"]) for g in groups}
    matched = [w for w, value in others.items() if w != when and within(found, value, LEAKAGE_TOLERANCE)]
    assert matched == [], f"{cell} {when}: {found:.6g} pW also meets {matched}"
    assert not within(found, 2 * expected, LEAKAGE_TOLERANCE) and not within(found, expected / 2, LEAKAGE_TOLERANCE)


# the bench's tD-Q against the Liberty

def liberty_tdq(top, cell, edge):
    """The latch's transparent D to Q delay, or the flip-flop's setup plus clock-to-Q, at the first transition and
    the bench's load; rising data gives a rising Q."""
    clock, _, kind = CELLS[cell]
    if kind == LATCH:
        return delay_of(top, cell, "D", "combinational", f"cell_{edge}")
    return setup_of(top, cell, edge) + delay_of(top, cell, clock, "rising_edge", f"cell_{edge}")


def miss(reason):
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)


@pytest.mark.parametrize("cell, edge", [
    ("DLAT_C2MOS_X1", "rise"),
    pytest.param("DLAT_C2MOS_X1", "fall", marks=miss(
        "the bench's least tD-Q of falling data, 205.07 ps at 155 ps, is 0.72 ps above the Liberty's D to Q fall, "
        "204.35 ps. The latch's D to Q fall is 205.72 ps where D has been high since the operating point, as in the "
        "bench, and 204.55 ps where D rose 1 ns before")),
    pytest.param("DFF_TGMS_X1", "rise", marks=miss(
        "the bench's least tD-Q, 308.05 ps at 80 ps, is 19.9 ps above the Liberty's setup plus clock-to-Q, "
        "288.15 ps, because clock-to-Q is 10% above its flat value at the setup and falls more slowly than the "
        "offset grows above it")),
    pytest.param("DFF_TGMS_X1", "fall", marks=miss(
        "the bench's least tD-Q, 306.57 ps at 70 ps, is 21.9 ps above the Liberty's setup plus clock-to-Q, "
        "284.68 ps, because clock-to-Q is 10% above its flat value at the setup and falls more slowly than the "
        "offset grows above it")),
])
def test_bench_tdq_within_the_liberty(cell, edge):
    offset, tdq = tdq_minimum(tdq_sweep(TDQ_TABLE, cell, edge))
    bound = liberty_tdq(library(), cell, edge)
    assert tdq <= bound, \
        f"{cell} {edge}: least tD-Q {tdq * 1e12:.2f} ps at {offset * 1e12:.0f} ps, " \
        f"{bound * 1e12:.2f} ps from the Liberty"


def liberty_tdq_at_setup(top, cell, edge):
    """tD-Q at the Liberty's setup, where the definition lets clock-to-Q (flip-flop) or tD-Q (latch) stand 10%
    above its value far from the edge."""
    clock, _, kind = CELLS[cell]
    if kind == LATCH:
        return (1 + GROWTH) * delay_of(top, cell, "D", "combinational", f"cell_{edge}")
    return setup_of(top, cell, edge) + (1 + GROWTH) * delay_of(top, cell, clock, "rising_edge", f"cell_{edge}")


# The inequality above takes clock-to-Q far from the edge, as the Liberty's tables give it. At the setup the
# definition allows 10% more, and this is the bound that the minimum must meet.
@pytest.mark.parametrize("cell", sorted(CELLS))
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bench_tdq_within_the_liberty_at_its_setup(cell, edge):
    offset, tdq = tdq_minimum(tdq_sweep(TDQ_TABLE, cell, edge))
    bound = liberty_tdq_at_setup(library(), cell, edge)
    assert tdq <= bound, \
        f"{cell} {edge}: least tD-Q {tdq * 1e12:.2f} ps at {offset * 1e12:.0f} ps, {bound * 1e12:.2f} ps at the setup"


# the bench's setup against the Liberty's

# The bench's setup is interpolated between offsets 5 ps apart and the Liberty's comes from a bisection to 1.95 ps.
# They differed by 0.34 and 1.24 ps (latch, rising and falling data) and by 0.91 and 1.25 ps (flip-flop), and we
# allow the sweep's spacing of offsets at the setup.
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge", EDGES)
def test_liberty_setup_against_the_bench_sweep(cell, edge):
    points = tdq_sweep(TDQ_TABLE, cell, edge)
    found = sweep_setup(points, CELLS[cell][2])
    spacing = spacing_at(points, found)
    expected = setup_of(library(), cell, edge)
    assert abs(found - expected) <= spacing, \
        f"{cell} {edge}: setup {found * 1e12:.2f} ps from the sweep, {expected * 1e12:.2f} ps in the Liberty, " \
        f"offsets {spacing * 1e12:.1f} ps apart"
    assert abs(2 * expected - found) > spacing and abs(expected / 2 - found) > spacing


# helpers

def test_every_figure_comes_from_the_typical_liberty():
    assert library().args == ["bosk_typ_1p20V_25C"]
    assert corner()["process"] == "tt"


@pytest.mark.parametrize("case, message", [
    ("other_corner.lib", "not at the tt corner"),
    ("garbled.lib", "ends inside a group"),
    ("nokit.lib", "No such file"),
])
def test_unusable_liberty_fails(case, message):
    with pytest.raises(ReadError, match=message):
        library(CASES / case)


@pytest.mark.parametrize("read, message", [
    (lambda top: setup_of(top, "DFF_TGMS_X1", "rise"), "0 cells named DFF_TGMS_X1"),
    (lambda top: delay_of(top, "DLAT_C2MOS_X1", "D", "combinational", "cell_rise"), "0 cells named DLAT_C2MOS_X1"),
    (lambda top: leakage_state(top, "DLAT_C2MOS_X1", "!GATE&!D&Q"), "0 cells named DLAT_C2MOS_X1"),
])
def test_liberty_without_the_cell_fails(read, message):
    with pytest.raises(ReadError, match=message):
        read(library(CASES / "no_cells.lib"))


@pytest.mark.parametrize("read, message", [
    (lambda top: setup_of(top, "DLAT_C2MOS_X1", "rise"), "0 setup_falling timings of DLAT_C2MOS_X1 D"),
    (lambda top: setup_of(top, "DFF_TGMS_X1", "rise"), r"index_1 \[0.0966, 0.51636\] does not hold 0.0186"),
    (lambda top: setup_of(top, "DFF_TGMS_X1", "fall"), "fall_constraint: .*could not convert"),
    (lambda top: delay_of(top, "DFF_TGMS_X1", "CLK", "rising_edge", "cell_rise"), "does not hold 0.0234"),
    (lambda top: delay_of(top, "DFF_TGMS_X1", "CLK", "rising_edge", "cell_fall"), "0 cell_fall tables"),
    (lambda top: delay_of(top, "DLAT_C2MOS_X1", "D", "combinational", "cell_rise"), "0 pins Q of DLAT_C2MOS_X1"),
    (lambda top: leakage_state(top, "DFF_TGMS_X1", "!CLK&D&Q"), "0 leakage_power groups"),
])
def test_faulty_liberty_cell_fails(read, message):
    with pytest.raises(ReadError, match=message):
        read(library(CASES / "faulty_cells.lib"))


def test_tdq_table_is_read():
    points = tdq_sweep(CASES / "tdq_good.csv", "DFF_TGMS_X1", "rise")
    assert [(round(p.offset * 1e12, 3), p.clock_to_q and round(p.clock_to_q * 1e12, 3)) for p in points] == \
        [(100.0, 216.507), (55.0, 398.9), (50.0, None)]


@pytest.mark.parametrize("case, message", [
    ("tdq_garbled_number.csv", r"line 4: '5O.000' or '' is not a number"),
    ("tdq_no_header.csv", "the header is not"),
    ("tdq_empty.csv", "the header is not"),
    ("tdq_short_row.csv", "line 4: 4 fields"),
    ("tdq_captured_without_delay.csv", r"line 3: captured is '1' with clock-to-Q ''"),
    ("tdq_delay_without_capture.csv", r"line 4: captured is '0' with clock-to-Q '420.100'"),
    ("tdq_captured_word.csv", "line 3: captured is 'yes'"),
    ("tdq_infinite.csv", "line 3: not a finite number"),
    ("tdq_offset_twice.csv", "given twice"),
    ("nokit.csv", "No such file"),
])
def test_garbled_or_missing_tdq_table_fails(case, message):
    with pytest.raises(ReadError, match=message):
        tdq_sweep(CASES / case, "DFF_TGMS_X1", "rise")


def test_tdq_table_without_the_cell_fails():
    with pytest.raises(ReadError, match="holds no rows of DLAT_C2MOS_X1 fall"):
        tdq_sweep(CASES / "tdq_good.csv", "DLAT_C2MOS_X1", "fall")


@pytest.mark.parametrize("offset, spacing", [(52e-12, 5e-12), (55e-12, 45e-12), (99.9e-12, 45e-12)])
def test_spacing_at_an_offset(offset, spacing):
    points = tdq_sweep(CASES / "tdq_good.csv", "DFF_TGMS_X1", "rise")
    assert spacing_at(points, offset) == pytest.approx(spacing)


@pytest.mark.parametrize("offset", [49.9e-12, 100e-12, 120e-12])
def test_spacing_outside_the_sweep_fails(offset):
    points = tdq_sweep(CASES / "tdq_good.csv", "DFF_TGMS_X1", "rise")
    with pytest.raises(CrossError, match="outside the sweep"):
        spacing_at(points, offset)


def threshold(edge):
    return lambda offsets: [offset >= edge for offset in offsets]


@pytest.mark.parametrize("edge", [10e-12, 84.7e-12, 299e-12])
def test_boundary_brackets_the_change(edge):
    fails, works = boundary(threshold(edge), 0.0, 300e-12, 7, 3)
    assert fails < edge <= works
    assert works - fails == pytest.approx(300e-12 / 8 ** 3)


@pytest.mark.parametrize("judge, message", [
    (threshold(-1.0), "does not fail at 0 s"),
    (threshold(1.0), "does not fail at 0 s and capture at 3e-10 s"),
    (lambda offsets: [0 < o < 40e-12 or o == 300e-12 for o in offsets], "fails at the longer"),
    (lambda offsets: [o >= 37.5e-12 and not 260e-12 < o < 265e-12 for o in offsets], "fails at the longer"),
    (lambda offsets: [o >= 100e-12 and not 107e-12 < o < 108e-12 for o in offsets], "fails at the longer"),
    (lambda offsets: [False] + [True] * len(offsets), "results for"),
])
def test_boundary_of_a_judge_that_never_changes_or_changes_back_fails(judge, message):
    with pytest.raises(CrossError, match=message):
        boundary(judge, 0.0, 300e-12, 7, 3)


@pytest.mark.parametrize("setup, works, fits", [
    (100e-12, 99.99e-12, True), (100e-12, 100e-12, False), (160e-12, 100e-12, True), (160.01e-12, 100e-12, False),
    (-10e-12, 50e-12, False),
])
def test_setup_fits_just_inside_and_just_past(setup, works, fits):
    assert setup_fits(setup, works) is fits


@pytest.mark.parametrize("values, captured", [
    ({"old_0": 0.0, "end_0": 1.08, "old_1": 0.12, "end_1": 1.0799}, [True, False]),
    ({"old_0": 0.119, "end_0": 1.2, "old_1": 0.0, "end_1": 0.0}, [True, False]),
])
def test_capture_is_judged_at_the_end(values, captured):
    assert judged("DFF_TGMS_X1", [100e-12, 50e-12], values) == captured


def test_old_value_not_written_fails():
    with pytest.raises(CrossError, match="did not write the old value"):
        judged("DFF_TGMS_X1", [100e-12, 50e-12], {"old_0": 0.0, "end_0": 1.2, "old_1": 0.121, "end_1": 1.2})


def test_capture_run_without_a_figure_fails(monkeypatch, tmp_path):
    output = "xcheck old_0=0.0 end_0=1.2\nxcheck old_1=0.0\n"
    monkeypatch.setattr(sys.modules[__name__], "run", lambda folder, text: output)
    with pytest.raises(CrossError, match="ngspice printed no end_1"):
        captures("DFF_TGMS_X1", [100e-12, 50e-12], tmp_path)


@pytest.mark.parametrize("cell", CELLS)
def test_missing_netlist_fails(cell, monkeypatch, tmp_path):
    monkeypatch.setattr(crosscheck, "NETLISTS", tmp_path)
    with pytest.raises(CrossError, match="run signoff extract"):
        captures(cell, [100e-12], tmp_path)
    with pytest.raises(CrossError, match="run signoff extract"):
        operating_point_leakage(cell, tmp_path)


def test_leakage_at_another_state_fails(monkeypatch, tmp_path):
    # Q held low by the nodeset of its storage nodes, against the state's Q high
    monkeypatch.setitem(STORED_STATES, "DLAT_C2MOS_X1", ("!GATE&!D&Q", {"m": 1, "mb": 0}))
    with pytest.raises(CrossError, match="settles at"):
        operating_point_leakage("DLAT_C2MOS_X1", tmp_path)
