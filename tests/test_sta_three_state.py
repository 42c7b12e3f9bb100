"""The committed Liberty as OpenSTA applies it, against ngspice on the extracted netlist. OpenSTA adds the driver's
own pin capacitance to the net that it drives, so a three-state output's tables are looked up at the external load
plus Z's capacitance. We give both tools the same external load and input ramp and compare the delay and transition
of each output edge of A to Z of TINV_X1 and EBUF_X8 with EN high, and of A0 to X of MUX2_X1 beside them."""

import math
import re
import shutil
import subprocess
import sys
import tomllib
from functools import cache

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT))

from test_char_crosscheck import CrossError, NETLISTS, printed, run  # noqa: E402

LIMITS = ROOT / "signoff" / "bosk.limits.toml"
LIBERTY = {"tt": ROOT / "lib" / "bosk_typ_1p20V_25C.lib", "ss": ROOT / "lib" / "bosk_slow_1p08V_125C.lib"}
CASES = ROOT / "tests" / "cases" / "sta_three_state"

# cell, input, output, the other inputs' levels, sense
ARCS = {
    "TINV_X1": ("A", "Z", {"EN": 1}, "negative_unate"),
    "EBUF_X8": ("A", "Z", {"EN": 1}, "positive_unate"),
    "MUX2_X1": ("A0", "X", {"A1": 0, "S": 0}, "positive_unate"),
}

# External loads: grid points of the characterised loads, two points between them, and max_capacitance
LOADS_PF = (0.001, 0.01, 0.0234, 0.0648, 0.15, 0.3)
SLEW_NS = 0.0966
RAMP_SHARE = 0.6

TOLERANCE = 0.05
FLOOR_S = 2e-12

# Each edge is given 1 ns and 40 kOhm times the largest load to settle, as char gives it, and the deck checks that
# every output has settled.
SETTLE_S = 1e-9
SETTLE_OHM = 40e3
START_S = 0.2e-9
STEP_S = 2e-12

# Guards against a hung tool. The slowest deck, EBUF_X8 at ss, takes under a minute, so these limit no measurement.
STA_SECONDS = 60
NGSPICE_SECONDS = 600


class StaError(CrossError):
    pass


# corners

@cache
def corner(name):
    found = [c for c in tomllib.loads(LIMITS.read_text()).get("corner", []) if c.get("name") == name]
    if len(found) != 1:
        raise StaError(f"{LIMITS} holds {len(found)} corners named {name}")
    return {"process": found[0]["process"], "vdd": float(found[0]["vdd"]), "temp": float(found[0]["temp"])}


def output_edges(sense):
    """The output's edge for A rising and for A falling."""
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


# OpenSTA

def sta_script(liberty, cell, related, output, ties, loads):
    inputs = [related, *ties]
    ports = ", ".join([*inputs, output])
    connections = ", ".join(f".{pin}({pin})" for pin in [*inputs, output])
    verilog = "\n".join([f"module top ({ports});", f"  input {', '.join(inputs)};", f"  output {output};",
                         f"  {cell} u ({connections});", "endmodule", ""])
    tcl = [f"read_liberty {liberty}", "read_verilog top.v", "link_design top"]
    tcl += [f"set_case_analysis {level} [get_ports {pin}]" for pin, level in ties.items()]
    tcl.append(f"set_input_transition {SLEW_NS} [get_ports {related}]")
    for load in loads:
        tcl += [f"set_load {load} [get_ports {output}]", f'puts "external load {load}"',
                f"report_dcalc -from [get_pins u/{related}] -to [get_pins u/{output}] -digits 6"]
    return verilog, "\n".join(tcl) + "\n"


NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
EDGE_LINE = re.compile(r"^(\w+) ([v^]) -> (\w+) ([v^])$")


def parse_dcalc(text, related, output, loads):
    """Delay and slew in seconds of each output edge at each external load, from report_dcalc's text:
    {load: {"rise": (delay, slew), "fall": (delay, slew)}}."""
    if re.search(r"^(Warning|Error)", text, re.M):
        line = next(l for l in text.splitlines() if re.match(r"(Warning|Error)", l))
        raise StaError(f"OpenSTA complained: {line}")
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
                if (match.group(1), match.group(3)) != (related, output):
                    raise StaError(f"load {load}: arc {line!r} is not {related} to {output}")
                current = "rise" if match.group(4) == "^" else "fall"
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


def sta(liberty, cell, folder, loads=LOADS_PF):
    related, output, ties, _ = ARCS[cell]
    command = shutil.which("sta")
    if not command:
        raise StaError("no sta on PATH")
    if not liberty.is_file():
        raise StaError(f"no {liberty}")
    folder.mkdir(parents=True, exist_ok=True)
    verilog, tcl = sta_script(liberty, cell, related, output, ties, loads)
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
    return parse_dcalc(result.stdout + result.stderr, related, output, loads)


# ngspice

def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        raise StaError(f"no {path}; run signoff extract signoff/bosk.toml {cell} first")
    return path


def ports(cell):
    for line in netlist(cell).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise StaError(f"{netlist(cell)} has no .subckt {cell}")


def spice_deck(cell, at, loads):
    """One copy of the cell for each external load, all driven by one input that rises at t1 and falls at t2.
    Each copy prints the delay and 20% to 80% transition of both output edges, and its output's level just before
    the second edge and at the end, which must have settled."""
    related, output, ties, sense = ARCS[cell]
    vdd = at["vdd"]
    ramp = SLEW_NS * 1e-9 / RAMP_SHARE
    t1 = START_S
    settle = SETTLE_S + SETTLE_OHM * max(loads) * 1e-12
    t2 = t1 + ramp + settle
    stop = t2 + ramp + settle
    body = [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
            f"vin in 0 pwl(0 0 {t1:.6g} 0 {t1 + ramp:.6g} {vdd:g} {t2:.6g} {vdd:g} {t2 + ramp:.6g} 0)"]
    body += [f"v{pin.lower()} {pin.lower()} 0 {vdd * level:g}" for pin, level in ties.items()]
    nodes = {"VDD": "vdd", "VSS": "vss", related: "in", **{pin: pin.lower() for pin in ties}}
    control = [f"tran {STEP_S:g} {stop:.6g} 0 {STEP_S:g}"]
    names = []
    first, second = output_edges(sense)
    for k, load in enumerate(loads):
        body.append(f"cload_{k} out_{k} 0 {load:g}p")
        copy = dict(nodes, **{output: f"out_{k}"})
        body.append(f"xdut_{k} {' '.join(copy[port] for port in ports(cell))} {cell}")
        for count, (into, out) in enumerate((("rise", first), ("fall", second)), 1):
            start, end = (0.2 * vdd, 0.8 * vdd) if out == "rise" else (0.8 * vdd, 0.2 * vdd)
            control += [f"meas tran d{out}_{k} trig v(in) val={vdd / 2:g} {into}=1 targ v(out_{k}) val={vdd / 2:g} {out}=1",
                        f"meas tran s{out}_{k} trig v(out_{k}) val={start:g} {out}=1 targ v(out_{k}) val={end:g} {out}=1"]
            names += [f"d{out}_{k}", f"s{out}_{k}"]
        control += [f"meas tran early_{k} find v(out_{k}) at={t2 - 1e-12:.6g}", f"meas tran late_{k} find v(out_{k}) at={stop - 1e-12:.6g}"]
        names += [f"early_{k}", f"late_{k}"]
    control.append("echo xcheck " + " ".join(f"{name}=$&{name}" for name in names))
    text = "\n".join([f"* {cell} {related} to {output} at external loads, {at['process']}",
                      f".lib cornerMOSlv.lib mos_{at['process']}", f".temp {at['temp']:g}", f".include {netlist(cell)}",
                      *body, ".control", "set num_threads=1", *control, "quit", ".endc", ".end", ""])
    return text, names


def simulated(cell, corner_name, folder, loads=LOADS_PF):
    """{load: {"rise": (delay, slew), "fall": (delay, slew)}} in seconds from ngspice."""
    at = corner(corner_name)
    text, names = spice_deck(cell, at, loads)
    values = printed(run(folder, text, NGSPICE_SECONDS), names)
    _, _, _, sense = ARCS[cell]
    first, second = output_edges(sense)
    out = {}
    for k, load in enumerate(loads):
        levels = {first: values[f"early_{k}"], second: values[f"late_{k}"]}
        for edge, level in levels.items():
            rail = at["vdd"] if edge == "rise" else 0.0
            if abs(level - rail) > 0.01 * at["vdd"]:
                raise StaError(f"{cell} at {load} pF: the output is at {level:.4g} V after its {edge}, not settled")
        out[load] = {edge: (values[f"d{edge}_{k}"], values[f"s{edge}_{k}"]) for edge in ("rise", "fall")}
    return out


# comparison

def agrees(found, expected):
    """found is within 5% or 2 ps of expected, whichever is wider."""
    return abs(found - expected) <= max(TOLERANCE * abs(expected), FLOOR_S)


def misses(timing, spice):
    """Rows of each figure where OpenSTA and ngspice disagree: (load, edge, figure, OpenSTA s, ngspice s)."""
    out = []
    for load in spice:
        for edge in ("rise", "fall"):
            for figure, found, expected in zip(("delay", "transition"), timing[load][edge], spice[load][edge]):
                if not agrees(found, expected):
                    out.append((load, edge, figure, found, expected))
    return out


def table(rows):
    return "\n".join(f"  {load * 1e3:g} fF, Z {edge} {figure}: OpenSTA {found * 1e12:.2f} ps, ngspice "
                     f"{expected * 1e12:.2f} ps ({(found / expected - 1) * 100:+.1f}%)"
                     for load, edge, figure, found, expected in rows)


# Listed miss plan:char:three_state_net_capacitance. The Z tables are indexed on the external load, and OpenSTA
# looks them up at the external load plus Z's capacitance.
COUNTED_TWICE = pytest.mark.xfail(strict=True, raises=AssertionError,
                                  reason="Z's capacitance is counted twice (plan:char:three_state_net_capacitance)")
POINTS = [pytest.param(cell, corner_name, marks=[COUNTED_TWICE] if cell in ("TINV_X1", "EBUF_X8") else [])
          for cell in ARCS for corner_name in ("tt", "ss")]


@pytest.mark.parametrize("cell, corner_name", POINTS)
def test_sta_delay_and_transition_against_ngspice(cell, corner_name, tmp_path):
    timing = sta(LIBERTY[corner_name], cell, tmp_path / "sta")
    spice = simulated(cell, corner_name, tmp_path / "spice")
    rows = misses(timing, spice)
    assert rows == [], f"{cell} at {corner_name}, {SLEW_NS} ns input transition:\n{table(rows)}"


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
    assert [row[:3] for row in misses(timing, spice)] == [(0.001, "rise", "transition"), (0.001, "fall", "delay")]
    assert [row[:3] for row in misses(spice, timing)] == [(0.001, "rise", "transition"), (0.001, "fall", "delay")]


def test_report_dcalc_is_read():
    found = parse_dcalc((CASES / "good.out").read_text(), "A", "Z", (0.001, 0.0234))
    assert found[0.001]["fall"] == pytest.approx((0.061072e-9, 0.044943e-9))
    assert found[0.001]["rise"] == pytest.approx((0.071288e-9, 0.061155e-9))
    assert found[0.0234]["rise"] == pytest.approx((0.207153e-9, 0.227002e-9))


@pytest.mark.parametrize("case, message", [
    ("no_slew.out", "load 0.001: no delay and slew of output rise"),
    ("garbled_delay.out", r"load 0.001: Delay is '0\.0712O8', not a number"),
    ("missing_load.out", "reported no delay at load 0.0234"),
    ("other_arc.out", r"load 0.001: arc 'EN \^ -> Z v' is not A to Z"),
    ("warning.out", "OpenSTA complained: Warning"),
    ("empty.out", "reported no delay at load 0.001, 0.0234"),
])
def test_garbled_report_dcalc_fails(case, message):
    with pytest.raises(StaError, match=message):
        parse_dcalc((CASES / case).read_text(), "A", "Z", (0.001, 0.0234))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StaError, match="no .*nokit.lib"):
        sta(tmp_path / "nokit.lib", "TINV_X1", tmp_path)


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "NETLISTS", tmp_path)
    with pytest.raises(StaError, match="run signoff extract"):
        netlist("TINV_X1")


@pytest.mark.parametrize("sense, edges", [("positive_unate", ("rise", "fall")), ("negative_unate", ("fall", "rise"))])
def test_output_edges_follow_the_sense(sense, edges):
    assert output_edges(sense) == edges
