"""The committed Liberty as OpenSTA applies it, against ngspice on the extracted netlist. Both tools get the same
external load and input ramp, and we compare the delay and transition of each output edge of A to Z and EN to Z of
TINV_X1 and EBUF_X8, and of A0 to X of MUX2_X1 beside them."""

import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from functools import cache

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT))

from char.__main__ import corner_of  # noqa: E402
from test_char_crosscheck import CrossError, netlist, ports, printed, run  # noqa: E402

LIMITS = ROOT / "signoff" / "bosk.limits.toml"
LIBERTY = {"tt": ROOT / "lib" / "bosk_typ_1p20V_25C.lib", "ss": ROOT / "lib" / "bosk_slow_1p08V_125C.lib"}
CASES = ROOT / "tests" / "cases" / "sta_three_state"


@dataclass(frozen=True)
class Arc:
    """A data arc holds the other inputs at one state while its input rises and then falls. An enable arc's input
    rises once in two copies, one for each output edge, each with the other inputs at the levels that give that
    edge and the output held at the other rail until the edge begins."""

    cell: str
    related: str
    output: str
    kind: str  # data or enable
    levels: dict  # output edge -> the other inputs' levels
    sense: str = "positive_unate"

    @property
    def name(self):
        return f"{self.cell} {self.related}"


ARCS = {arc.name: arc for arc in (
    Arc("TINV_X1", "A", "Z", "data", {"rise": {"EN": 1}, "fall": {"EN": 1}}, "negative_unate"),
    Arc("TINV_X1", "EN", "Z", "enable", {"rise": {"A": 0}, "fall": {"A": 1}}),
    Arc("EBUF_X8", "A", "Z", "data", {"rise": {"EN": 1}, "fall": {"EN": 1}}),
    Arc("EBUF_X8", "EN", "Z", "enable", {"rise": {"A": 1}, "fall": {"A": 0}}),
    Arc("MUX2_X1", "A0", "X", "data", {"rise": {"A1": 0, "S": 0}, "fall": {"A1": 0, "S": 0}}),
)}

# External loads: points of the characterised load grid up to max_capacitance, and two between them
GRID_LOADS_PF = (0.001, 0.0234, 0.0648, 0.3)
BETWEEN_LOADS_PF = (0.01, 0.15)
LOADS_PF = GRID_LOADS_PF + BETWEEN_LOADS_PF
CORNERS = ("tt", "ss")
SLEW_NS = 0.0966
RAMP_SHARE = 0.6

TOLERANCE = 0.05
FLOOR_S = 2e-12

# Each edge is given 1 ns and five of the largest transitions that OpenSTA reports to settle, about 3.3 of which take
# an RC edge to 1% of the supply. The deck checks that every output has settled, so a Liberty whose transitions are
# too short fails here rather than cutting an edge.
SETTLE_S = 1e-9
SETTLE_TRANSITIONS = 5
START_S = 0.2e-9
STEP_S = 5e-12

# Guards against a hung tool. The slowest deck takes under half a minute, so these limit no measurement.
STA_SECONDS = 60
NGSPICE_SECONDS = 600


class StaError(CrossError):
    pass


@cache
def corner(name):
    return corner_of(LIMITS, name)


def output_edges(sense):
    """The output's edge for the input rising and for it falling."""
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


# OpenSTA

def sta_script(liberty, arc, loads):
    """A netlist of one instance whose pins are ports, and the script that reports the arc at each load. A data
    arc's other inputs are set by case analysis, and an enable arc's are left free, since its tables hold no
    condition."""
    inputs = [arc.related, *arc.levels["rise"]]
    names = ", ".join([*inputs, arc.output])
    connections = ", ".join(f".{pin}({pin})" for pin in [*inputs, arc.output])
    verilog = "\n".join([f"module top ({names});", f"  input {', '.join(inputs)};", f"  output {arc.output};",
                         f"  {arc.cell} u ({connections});", "endmodule", ""])
    tcl = [f"read_liberty {liberty}", "read_verilog top.v", "link_design top"]
    if arc.kind == "data":
        tcl += [f"set_case_analysis {level} [get_ports {pin}]" for pin, level in arc.levels["rise"].items()]
    tcl.append(f"set_input_transition {SLEW_NS} [get_ports {arc.related}]")
    for load in loads:
        tcl += [f"set_load {load} [get_ports {arc.output}]", f'puts "external load {load}"',
                f"report_dcalc -from [get_pins u/{arc.related}] -to [get_pins u/{arc.output}] -digits 6"]
    return verilog, "\n".join(tcl) + "\n"


EDGE_LINE = re.compile(r"^(\w+) ([v^]) -> (\w+) (\S+)$")

# report_dcalc's name of the output's transition on each arc that is compared. An enable arc's input also has
# disable arcs on its falling edge, which are skipped.
TRANSITIONS = {"data": {"^": "rise", "v": "fall"}, "enable": {"Z1": "rise", "Z0": "fall"}}


def parse_dcalc(text, arc, loads):
    """Delay and slew in seconds of each output edge at each external load, from report_dcalc's text:
    {load: {"rise": (delay, slew), "fall": (delay, slew)}}."""
    complaints = [line for line in text.splitlines() if re.match(r"(Warning|Error)", line)]
    if complaints:
        raise StaError(f"OpenSTA complained: {complaints[0]}")
    blocks = re.split(r"^external load ", text, flags=re.M)[1:]
    found = {}
    for block in blocks:
        head, _, body = block.partition("\n")
        try:
            load = float(head)
        except ValueError:
            raise StaError(f"unreadable load {head!r}") from None
        if load in found:
            raise StaError(f"load {load} is reported twice")
        edges = {}
        current = None
        for line in body.splitlines():
            line = line.strip()
            match = EDGE_LINE.match(line)
            if match:
                if (match.group(1), match.group(3)) != (arc.related, arc.output):
                    raise StaError(f"load {load}: arc {line!r} is not {arc.related} to {arc.output}")
                if arc.kind == "enable" and match.group(2) == "v":
                    current = None
                    continue
                current = TRANSITIONS[arc.kind].get(match.group(4))
                if current is None:
                    raise StaError(f"load {load}: unknown output transition in {line!r}")
                if current in edges:
                    raise StaError(f"load {load}: output {current} is reported twice")
                edges[current] = {}
                continue
            figure = re.match(r"^(Delay|Slew) = (\S+)$", line)
            if figure and current:
                try:
                    value = float(figure.group(2))
                except ValueError:
                    raise StaError(f"load {load}: {figure.group(1)} is {figure.group(2)!r}, not a number") from None
                if not math.isfinite(value):
                    raise StaError(f"load {load}: {figure.group(1)} is {figure.group(2)}")
                edges[current][figure.group(1).lower()] = value * 1e-9
        for edge in ("rise", "fall"):
            if set(edges.get(edge, {})) != {"delay", "slew"}:
                raise StaError(f"load {load}: no delay and slew of output {edge}")
        found[load] = {edge: (edges[edge]["delay"], edges[edge]["slew"]) for edge in ("rise", "fall")}
    missing = [load for load in loads if load not in found]
    if missing:
        raise StaError(f"OpenSTA reported no delay at load {', '.join(map(str, missing))}")
    return found


def sta(liberty, arc, folder, loads=LOADS_PF):
    command = shutil.which("sta")
    if not command:
        raise StaError("no sta on PATH")
    if not liberty.is_file():
        raise StaError(f"no {liberty}")
    folder.mkdir(parents=True, exist_ok=True)
    verilog, tcl = sta_script(liberty.resolve(), arc, loads)
    (folder / "top.v").write_text(verilog)
    (folder / "run.tcl").write_text(tcl)
    try:
        result = subprocess.run([command, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder, capture_output=True,
                                text=True, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA did not end within {STA_SECONDS} s in {folder}") from None
    (folder / "sta.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StaError(f"OpenSTA ended with status {result.returncode}, see {folder / 'sta.out'}")
    return parse_dcalc(result.stdout + result.stderr, arc, loads)


# ngspice

def copies_of(arc, loads):
    """Each copy of the cell: (name, load, the other inputs' levels, [(input edge, output edge)], and the output's
    edges in time order, whose rails it must reach by the end of each edge's window)."""
    out = []
    for k, load in enumerate(loads):
        if arc.kind == "data":
            first, second = output_edges(arc.sense)
            out.append((f"{k}", load, arc.levels["rise"], [("rise", first), ("fall", second)], (first, second)))
        else:
            for edge in ("rise", "fall"):
                out.append((f"{edge}_{k}", load, arc.levels[edge], [("rise", edge)], (edge,)))
    return out


def settle_of(timing):
    """The settling time of each edge from OpenSTA's figures."""
    return SETTLE_S + SETTLE_TRANSITIONS * max(slew for edges in timing.values() for _, slew in edges.values())


def spice_deck(arc, at, loads, settle):
    """One copy of the cell for each external load and, for an enable arc, each output edge, all driven by one
    input. A data arc's input rises at t1 and falls at t2, and an enable arc's rises at t1 while a switch that
    holds the output at its starting rail opens. Each copy prints the delay and 20% to 80% transition of its
    output edges and its output's level at the end of each edge's window, which must have settled."""
    vdd = at.vdd
    ramp = SLEW_NS * 1e-9 / RAMP_SHARE
    t1 = START_S
    t2 = t1 + ramp + settle
    stop = t2 + ramp + settle if arc.kind == "data" else t2
    ends = (t2, stop)
    body = [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    if arc.kind == "data":
        body.append(f"vin in 0 pwl(0 0 {t1:.6g} 0 {t1 + ramp:.6g} {vdd:g} {t2:.6g} {vdd:g} {t2 + ramp:.6g} 0)")
    else:
        body += [f"vin in 0 pwl(0 0 {t1:.6g} 0 {t1 + ramp:.6g} {vdd:g})",
                 f"vrelease release 0 pwl(0 1 {t1:.6g} 1 {t1 + 1e-12:.6g} 0)",
                 ".model hold sw vt=0.5 vh=0.2 ron=10 roff=1e15"]
    control = [f"tran {STEP_S:g} {stop:.6g} 0 {STEP_S:g}"]
    names = []
    for name, load, levels, edges, rails in copies_of(arc, loads):
        nodes = {"VDD": "vdd", "VSS": "vss", arc.related: "in", arc.output: f"out_{name}"}
        for pin, level in levels.items():
            nodes[pin] = f"{pin.lower()}_{name}"
            body.append(f"v{pin.lower()}_{name} {nodes[pin]} 0 {vdd * level:g}")
        body.append(f"cload_{name} out_{name} 0 {load:g}p")
        if arc.kind == "enable":
            start = "0" if edges[0][1] == "rise" else "vdd"
            body.append(f"shold_{name} out_{name} {start} release 0 hold")
        body.append(f"xdut_{name} {' '.join(nodes[port] for port in ports(arc.cell))} {arc.cell}")
        for into, out in edges:
            low, high = (0.2 * vdd, 0.8 * vdd) if out == "rise" else (0.8 * vdd, 0.2 * vdd)
            control += [f"meas tran d{out}_{name} trig v(in) val={vdd / 2:g} {into}=1 targ v(out_{name}) val={vdd / 2:g} {out}=1",
                        f"meas tran s{out}_{name} trig v(out_{name}) val={low:g} {out}=1 targ v(out_{name}) val={high:g} {out}=1"]
            names += [f"d{out}_{name}", f"s{out}_{name}"]
        for count, end in enumerate(ends[:len(rails)]):
            control.append(f"meas tran level{count}_{name} find v(out_{name}) at={end - 1e-12:.6g}")
            names.append(f"level{count}_{name}")
    control.append("echo xcheck " + " ".join(f"{name}=$&{name}" for name in names))
    text = "\n".join([f"* {arc.name} to {arc.output} at external loads, {at.process}",
                      f".lib cornerMOSlv.lib mos_{at.process}", f".temp {at.temp:g}", f".include {netlist(arc.cell)}",
                      *body, ".control", "set num_threads=1", *control, "quit", ".endc", ".end", ""])
    return text, names


def simulated(arc, corner_name, folder, settle, loads=LOADS_PF):
    """{load: {"rise": (delay, slew), "fall": (delay, slew)}} in seconds from ngspice."""
    at = corner(corner_name)
    text, names = spice_deck(arc, at, loads, settle)
    values = printed(run(folder, text, NGSPICE_SECONDS), names)
    out = {load: {} for load in loads}
    for name, load, levels, edges, rails in copies_of(arc, loads):
        for count, edge in enumerate(rails):
            level = values[f"level{count}_{name}"]
            rail = at.vdd if edge == "rise" else 0.0
            if abs(level - rail) > 0.01 * at.vdd:
                raise StaError(f"{arc.name} at {load} pF: the output is at {level:.4g} V after its {edge}, not settled")
        for into, out_edge in edges:
            out[load][out_edge] = (values[f"d{out_edge}_{name}"], values[f"s{out_edge}_{name}"])
    return out


# comparison

def agrees(found, expected):
    """found is within 5% or 2 ps of expected, whichever is wider."""
    return abs(found - expected) <= max(TOLERANCE * abs(expected), FLOOR_S)


def misses(timing, spice, loads):
    """Rows of each figure at the loads where OpenSTA and ngspice disagree: (load, edge, figure, OpenSTA s,
    ngspice s)."""
    out = []
    for load in loads:
        for edge in ("rise", "fall"):
            for figure, found, expected in zip(("delay", "transition"), timing[load][edge], spice[load][edge]):
                if not agrees(found, expected):
                    out.append((load, edge, figure, found, expected))
    return out


def table(arc, rows):
    return "\n".join(f"  {load * 1e3:g} fF, {arc.output} {edge} {figure}: OpenSTA {found * 1e12:.2f} ps, ngspice "
                     f"{expected * 1e12:.2f} ps ({(found / expected - 1) * 100:+.1f}%)"
                     for load, edge, figure, found, expected in rows)


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    """OpenSTA's and ngspice's figures of an arc at a corner, at every load, run once for the module."""
    done = {}

    def figures(name, corner_name):
        if (name, corner_name) not in done:
            folder = tmp_path_factory.mktemp(f"{name.replace(' ', '_')}_{corner_name}")
            timing = sta(LIBERTY[corner_name], ARCS[name], folder / "sta")
            done[(name, corner_name)] = (timing, simulated(ARCS[name], corner_name, folder / "spice", settle_of(timing)))
        return done[(name, corner_name)]

    return figures


@pytest.mark.parametrize("name, corner_name", [(name, corner_name) for name in ARCS for corner_name in CORNERS])
def test_sta_at_characterised_loads(name, corner_name, compared):
    rows = misses(*compared(name, corner_name), GRID_LOADS_PF)
    assert rows == [], f"{name} at {corner_name}, {SLEW_NS} ns input transition:\n{table(ARCS[name], rows)}"


# Listed miss plan:char:first_load_interval. TINV_X1's delay is concave in the load between the first two points
# of the characterised loads, 1 and 23.4 fF, and linear interpolation misses it at 10 fF.
FIRST_INTERVAL = pytest.mark.xfail(strict=True, raises=AssertionError,
                                   reason="TINV_X1 between 1 and 23.4 fF (plan:char:first_load_interval)")
BETWEEN = [pytest.param(name, corner_name, load, marks=[FIRST_INTERVAL] if (name, load) == ("TINV_X1 A", 0.01) else [])
           for name in ARCS for corner_name in CORNERS for load in BETWEEN_LOADS_PF]


@pytest.mark.parametrize("name, corner_name, load", BETWEEN)
def test_sta_between_characterised_loads(name, corner_name, load, compared):
    rows = misses(*compared(name, corner_name), [load])
    assert rows == [], f"{name} at {corner_name}, {SLEW_NS} ns input transition:\n{table(ARCS[name], rows)}"


# the comparison and the readers

@pytest.mark.parametrize("found, expected, inside", [
    (104.99e-12, 100e-12, True), (105.01e-12, 100e-12, False), (95.01e-12, 100e-12, True), (94.99e-12, 100e-12, False),
    (11.99e-12, 10e-12, True), (12.01e-12, 10e-12, False), (8.01e-12, 10e-12, True), (7.99e-12, 10e-12, False),
])
def test_agreement_just_inside_and_just_past(found, expected, inside):
    assert agrees(found, expected) is inside


def test_misses_name_each_figure_in_either_order():
    spice = {0.001: {"rise": (100e-12, 50e-12), "fall": (80e-12, 40e-12)}}
    timing = {0.001: {"rise": (100e-12, 60e-12), "fall": (90e-12, 40e-12)}}
    assert [row[:3] for row in misses(timing, spice, [0.001])] == [(0.001, "rise", "transition"), (0.001, "fall", "delay")]
    assert [row[:3] for row in misses(spice, timing, [0.001])] == [(0.001, "rise", "transition"), (0.001, "fall", "delay")]


def test_report_dcalc_is_read():
    found = parse_dcalc((CASES / "good.out").read_text(), ARCS["TINV_X1 A"], (0.001, 0.0234))
    assert found[0.001]["fall"] == pytest.approx((0.047752e-9, 0.030959e-9))
    assert found[0.001]["rise"] == pytest.approx((0.053276e-9, 0.039598e-9))
    assert found[0.0234]["rise"] == pytest.approx((0.190132e-9, 0.2034e-9))


def test_report_dcalc_of_an_enable_arc_skips_the_disable_arcs():
    found = parse_dcalc((CASES / "enable.out").read_text(), ARCS["TINV_X1 EN"], (0.001, 0.0234))
    assert found[0.001]["rise"] == pytest.approx((0.084824e-9, 0.025388e-9))
    assert found[0.001]["fall"] == pytest.approx((0.051861e-9, 0.024815e-9))
    assert found[0.0234]["fall"] == pytest.approx((0.147689e-9, 0.137212e-9))


@pytest.mark.parametrize("case, message", [
    ("no_slew.out", "load 0.001: no delay and slew of output rise"),
    ("garbled_delay.out", r"load 0.001: Delay is '0\.0532O6', not a number"),
    ("missing_load.out", "reported no delay at load 0.0234"),
    ("other_arc.out", r"load 0.001: arc 'EN \^ -> Z v' is not A to Z"),
    ("warning.out", "OpenSTA complained: Warning"),
    ("empty.out", "reported no delay at load 0.001, 0.0234"),
])
def test_garbled_report_dcalc_fails(case, message):
    with pytest.raises(StaError, match=message):
        parse_dcalc((CASES / case).read_text(), ARCS["TINV_X1 A"], (0.001, 0.0234))


def test_unknown_output_transition_fails():
    with pytest.raises(StaError, match="load 0.001: unknown output transition in 'EN \\^ -> Z ZX'"):
        parse_dcalc((CASES / "unknown_transition.out").read_text(), ARCS["TINV_X1 EN"], (0.001, 0.0234))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StaError, match="no .*nokit.lib"):
        sta(tmp_path / "nokit.lib", ARCS["TINV_X1 A"], tmp_path)


def test_settling_time_takes_the_largest_transition():
    timing = {0.001: {"rise": (1e-10, 3e-10), "fall": (1e-10, 2e-10)}, 0.3: {"rise": (1e-9, 1e-9), "fall": (1e-9, 4e-9)}}
    assert settle_of(timing) == pytest.approx(SETTLE_S + SETTLE_TRANSITIONS * 4e-9)
    timing[0.3]["fall"] = (1e-9, 5e-10)
    assert settle_of(timing) == pytest.approx(SETTLE_S + SETTLE_TRANSITIONS * 1e-9)


@pytest.mark.parametrize("sense, edges", [("positive_unate", ("rise", "fall")), ("negative_unate", ("fall", "rise"))])
def test_output_edges_follow_the_sense(sense, edges):
    assert output_edges(sense) == edges
