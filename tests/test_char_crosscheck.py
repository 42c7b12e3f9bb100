"""The committed typical Liberty against simulations of our own, at one point each: leakage from an operating
point, Z's driver-off capacitance from a small-signal analysis, internal energy from the supply current of our
own transient, and the A to Z delay from the resistance of the output stacks. Each check is tight enough to catch
a factor of 2, a swapped edge or a swapped sense, and shows that it does."""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from functools import cache

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT))

from char import liberty_read  # noqa: E402

LIBERTY = ROOT / "lib" / "bosk_typ_1p20V_25C.lib"
LIMITS = ROOT / "signoff" / "bosk.limits.toml"
NETLISTS = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "char_crosscheck"
NGSPICE_SECONDS = 60

# Both figures are operating points of the same netlist, so only a fault in one of the decks moves them apart.
LEAKAGE_TOLERANCE = 0.02
# The small-signal capacitance averaged over Z's bias falls by about 8% from 1 MHz to 1 GHz, because a node
# behind a device that is off follows Z through its leakage at a low frequency and not within a fast edge. The
# Liberty's figure is a charge over a 0.55 ns ramp, which lies between the two. We allow 20%, more than twice
# that spread, which still catches a factor of 2.
CAPACITANCE_TOLERANCE = 0.2
# The internal energy of a rising output is what remains of the supply's energy after the load's CV^2, about a
# twenty-third of it at this point, so a difference of 0.2% in the supply charge of the two transients moves it
# by about 5%.
ENERGY_TOLERANCE = 0.05
# The estimate takes the mean of V/I at two points of the swing and a step input, and leaves out the cell's own
# output capacitance. It came within 3% of the table. The rise and fall delays at this point are 1.41 apart, more
# than 1.15 squared, so no estimate can meet both within 15% and a swapped edge is caught. At 25% it could.
DELAY_TOLERANCE = 0.15


class CrossError(Exception):
    pass


# corner, Liberty and netlists

@cache
def corner():
    found = [c for c in tomllib.loads(LIMITS.read_text()).get("corner", []) if c.get("name") == "tt"]
    if len(found) != 1:
        raise CrossError(f"{LIMITS} holds {len(found)} corners named tt")
    return {"process": found[0]["process"], "vdd": float(found[0]["vdd"]), "temp": float(found[0]["temp"])}


@cache
def library():
    top = liberty_read.parse(LIBERTY.read_text())
    conditions = top.one("operating_conditions")
    if (float(conditions.attributes["voltage"]), float(conditions.attributes["temperature"])) != (corner()["vdd"], corner()["temp"]):
        raise CrossError(f"{LIBERTY.name} is not at the tt corner of {LIMITS.name}")
    return top


def cell_group(name):
    return library().one("cell", name)


def numbers(text):
    return [float(word) for word in text.split(",")]


def table(cell, pin, related, name):
    """A timing or power table of a combinational arc: (transitions ns, load index pF, rows of values)."""
    output = cell_group(cell).one("pin", pin)
    groups = [g for g in output.find("timing") + output.find("internal_power")
              if g.attributes.get("related_pin") == related and g.attributes.get("timing_type", "combinational") == "combinational"]
    found = [t for g in groups for t in g.find(name)]
    if len(found) != 1:
        raise CrossError(f"{cell} {pin}: {len(found)} {name} tables related to {related}")
    return numbers(found[0].complex["index_1"][0][0]), numbers(found[0].complex["index_2"][0][0]), found[0].values()


def external(cell, pin, loads):
    """A three-state output's load index less its own capacitance, which is the load outside the cell."""
    own = float(cell_group(cell).one("pin", pin).attributes["capacitance"])
    return [load - own for load in loads]


def leakage_of(cell, when):
    found = [float(g.attributes["value"]) for g in cell_group(cell).find("leakage_power") if g.attributes.get("when") == when]
    if len(found) != 1:
        raise CrossError(f"{cell}: {len(found)} leakage_power groups with when {when}")
    return found[0]


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        raise CrossError(f"no {path}; run signoff extract signoff/bosk.toml {cell} first")
    return path


def ports(cell):
    for line in netlist(cell).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CrossError(f"{netlist(cell)} has no .subckt {cell}")


def levels_of(when):
    """Pin levels of a Liberty when, such as A&!EN&Z."""
    levels = {}
    for term in when.split("&"):
        match = re.fullmatch(r"(!?)([A-Za-z]\w*)", term.strip())
        if not match or match.group(2) in levels:
            raise CrossError(f"when {when!r}: cannot read {term!r}")
        levels[match.group(2)] = 0 if match.group(1) else 1
    return levels


# ngspice runs

def deck(title, cell, body, control, instances=None):
    """A deck of the cell with the sources in body, and one instance on nodes named after its ports or one for
    each port-to-node map in instances."""
    instances = instances or [{port: port.lower() for port in ports(cell)}]
    copies = [f"xdut_{k} {' '.join(nodes[port] for port in ports(cell))} {cell}" for k, nodes in enumerate(instances)]
    return "\n".join([f"* {title}", f".lib cornerMOSlv.lib mos_{corner()['process']}", f".temp {corner()['temp']:g}",
                      f".include {netlist(cell)}", *body, *copies, ".control", "set num_threads=1", *control, "quit",
                      ".endc", ".end", ""])


def run(folder, text, seconds=NGSPICE_SECONDS):
    """ngspice's standard output for a deck run in folder, with the kit's .spiceinit beside it."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise CrossError("PDK_ROOT is not set")
    if not shutil.which("ngspice"):
        raise CrossError("no ngspice on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                                timeout=seconds)
    except subprocess.TimeoutExpired:
        raise CrossError(f"ngspice did not end within {seconds} s in {folder}") from None
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"\berror\b", result.stdout + result.stderr, re.I):
        raise CrossError(f"ngspice ended with status {result.returncode} or an error, see {folder / 'ngspice.out'}")
    return result.stdout


def printed(output, names):
    """The values of the 'xcheck name=value' lines, each name printed once as a number."""
    values = {}
    for line in output.splitlines():
        if not line.startswith("xcheck "):
            continue
        for item in line.split()[1:]:
            name, equals, text = item.partition("=")
            if not equals:
                raise CrossError(f"{item!r} is not name=value")
            if name in values:
                raise CrossError(f"{name} is printed twice")
            try:
                values[name] = float(text)
            except ValueError:
                raise CrossError(f"{name} is {text!r}, not a number") from None
            if not math.isfinite(values[name]):
                raise CrossError(f"{name} is {text}")
    missing = [name for name in names if name not in values]
    if missing:
        raise CrossError(f"ngspice printed no {', '.join(missing)}")
    return values


def waveforms(path, count):
    """Times and count vectors from a wrdata file, which repeats the time before each vector."""
    times, vectors = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if not row or not all(math.isfinite(value) for value in row):
            raise CrossError(f"{path.name} line {number}: {line.strip()!r} is not numbers")
        if len(row) != 2 * count or any(row[2 * k] != row[0] for k in range(count)):
            raise CrossError(f"{path.name} line {number}: not {count} pairs of time and value")
        if times and row[0] <= times[-1]:
            raise CrossError(f"{path.name} line {number}: time does not increase")
        times.append(row[0])
        for k in range(count):
            vectors[k].append(row[2 * k + 1])
    if len(times) < 2:
        raise CrossError(f"{path.name} holds {len(times)} time points")
    return times, vectors


def integral(times, values, start, end):
    """Trapezoid integral over start to end, with the values interpolated at both ends."""
    if not times[0] <= start < end <= times[-1]:
        raise CrossError(f"window {start:g} to {end:g} is not inside {times[0]:g} to {times[-1]:g}")

    def at(t):
        k = next(k for k in range(1, len(times)) if times[k] >= t)
        share = (t - times[k - 1]) / (times[k] - times[k - 1])
        return values[k - 1] + share * (values[k] - values[k - 1])

    points = [(start, at(start))] + [(t, v) for t, v in zip(times, values) if start < t < end] + [(end, at(end))]
    return sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))


def largest(figures):
    """The name and value of the largest figure."""
    if not figures:
        raise CrossError("no figures to choose from")
    name = max(figures, key=figures.get)
    return name, figures[name]


def within(found, expected, tolerance):
    """found and expected have the same sign and differ by at most the tolerance as a ratio, either way."""
    if found == 0 or expected == 0 or (found > 0) != (expected > 0):
        return False
    ratio = found / expected
    return max(ratio, 1 / ratio) <= 1 + tolerance


# leakage

LEAKAGE_STATES = [("TINV_X1", "A&!EN&Z"), ("MUX2_X1", "A0&!A1&S"), ("EBUF_X8", "!A&EN")]


def simulated_leakage(cell, when, folder):
    """Power of every source at the operating point, in pW, with a three-state output held by an ideal source."""
    vdd = corner()["vdd"]
    levels = levels_of(when)
    sources = {"vvdd": ("vdd", vdd), "vvss": ("vss", 0.0)}
    sources.update({f"v{pin.lower()}": (pin.lower(), vdd * level) for pin, level in levels.items()})
    body = [f"{name} {node} 0 {level:g}" for name, (node, level) in sources.items()]
    control = ["op"] + [f"let current_{name} = i({name})" for name in sources]
    control.append("echo xcheck " + " ".join(f"{name}=$&current_{name}" for name in sources))
    output = run(folder, deck(f"{cell} leakage {when}", cell, body, control))
    currents = printed(output, list(sources))

    # Every source's current is read when they sum to nothing
    if abs(sum(currents.values())) > 0.01 * max(abs(i) for i in currents.values()):
        raise CrossError(f"{cell} {when}: the source currents {currents} do not sum to zero")
    return -sum(level * currents[name] for name, (node, level) in sources.items()) * 1e12


@pytest.mark.parametrize("cell, when", LEAKAGE_STATES)
def test_leakage_against_an_operating_point(cell, when, tmp_path):
    found = simulated_leakage(cell, when, tmp_path)
    expected = leakage_of(cell, when)
    assert within(found, expected, LEAKAGE_TOLERANCE), f"{cell} {when}: {found:.6g} pW simulated, {expected} pW in the Liberty"

    # A swapped level or rail would meet another state's figure
    others = {g.attributes["when"]: float(g.attributes["value"]) for g in cell_group(cell).find("leakage_power")}
    matched = [w for w, value in others.items() if w != when and within(found, value, LEAKAGE_TOLERANCE)]
    assert matched == [], f"{cell} {when}: {found:.6g} pW also meets {matched}"
    assert not within(found, 2 * expected, LEAKAGE_TOLERANCE) and not within(found, expected / 2, LEAKAGE_TOLERANCE)


# Z with its driver off

AC_HERTZ = 1e6
AC_BIASES = 25


def small_signal_capacitance(folder):
    """Z's capacitance of TINV_X1 with EN low, at A low and at A high, in pF. Each is the small-signal
    capacitance at 1 MHz averaged over Z's bias from rail to rail, which is the charge over swing that a slow
    ramp would deliver. At one bias it ranges over a factor of 2 between the rails."""
    vdd = corner()["vdd"]
    cell = "TINV_X1"
    copies = {"A low": 0, "A high": 1}
    body = [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "ven en 0 0"]
    names, instances = [], []
    for k, level in enumerate(copies.values()):
        body += [f"va_{k} a_{k} 0 {vdd * level:g}", f"vz_{k} z_{k} 0 dc 0 ac 1"]
        instances.append({"A": f"a_{k}", "EN": "en", "Z": f"z_{k}", "VDD": "vdd", "VSS": "vss"})
    biases = [vdd * j / (AC_BIASES - 1) for j in range(AC_BIASES)]
    control = []
    for j, bias in enumerate(biases):
        control += [f"alter vz_{k} dc = {bias:.6g}" for k in range(len(copies))]
        control.append(f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}")
        control += [f"let imag_{k}_{j} = imag(i(vz_{k}))" for k in range(len(copies))]
        control.append("echo xcheck " + " ".join(f"imag_{k}_{j}=$&imag_{k}_{j}" for k in range(len(copies))))
        names += [f"imag_{k}_{j}" for k in range(len(copies))]
        control.append("destroy all")
    values = printed(run(folder, deck(f"{cell} Z with EN low, small signal", cell, body, control, instances)), names)

    out = {}
    for k, name in enumerate(copies):
        # The source's current flows into Z, against the current that ngspice reports
        farads = [-values[f"imag_{k}_{j}"] / (2 * math.pi * AC_HERTZ) for j in range(AC_BIASES)]
        out[name] = integral(biases, farads, 0.0, vdd) / vdd * 1e12
    return out


def test_driver_off_capacitance_against_small_signal(tmp_path):
    found = small_signal_capacitance(tmp_path)
    state, value = largest(found)
    expected = float(cell_group("TINV_X1").one("pin", "Z").attributes["capacitance"])
    assert within(value, expected, CAPACITANCE_TOLERANCE), f"Z off: {found} pF small signal, {expected} pF in the Liberty"
    assert not within(value, 2 * expected, CAPACITANCE_TOLERANCE) and not within(value, expected / 2, CAPACITANCE_TOLERANCE)


# internal energy of A to Z

ENERGY_POINT = (3, 3)
SETTLE_S = 4e-9
START_S = 0.2e-9
LEAD_S = 50e-12
QUIET_S = 0.5e-9


def transient_energy(folder, slew_ns, load_pf):
    """Internal energy of TINV_X1's A to Z in pJ, Z falling as A rises and Z rising as A falls, from the supply
    current that our own transient writes. Each edge's window opens just before the input leaves its rail and
    the leakage is the mean supply current over the window's last 0.5 ns."""
    vdd = corner()["vdd"]
    ramp = slew_ns * 1e-9 / 0.6
    t1 = START_S
    t2 = t1 + ramp + SETTLE_S
    stop = t2 + ramp + SETTLE_S
    body = [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"ven en 0 {vdd:g}",
            f"va a 0 pwl(0 0 {t1:.6g} 0 {t1 + ramp:.6g} {vdd:g} {t2:.6g} {vdd:g} {t2 + ramp:.6g} 0)",
            f"cload z 0 {load_pf:g}p"]
    control = [f"tran 5p {stop:.6g} 0 5p", "wrdata supply.txt i(vvdd) v(z)"]
    run(folder, deck("TINV_X1 A to Z, supply current", "TINV_X1", body, control))
    times, (current, z) = waveforms(folder / "supply.txt", 2)

    out = {}
    for edge, start, end, final in (("fall", t1 - LEAD_S, t2 - LEAD_S, 0.0), ("rise", t2 - LEAD_S, stop - LEAD_S, vdd)):
        settled = z[min(range(len(times)), key=lambda k: abs(times[k] - end))]
        if abs(settled - final) > 0.01 * vdd:
            raise CrossError(f"Z {edge}: Z is at {settled:.4g} V at the end of its window, not {final:g} V")
        drawn = -vdd * integral(times, current, start, end)
        leaking = -vdd * integral(times, current, end - QUIET_S, end) / QUIET_S * (end - start)
        charging = load_pf * 1e-12 * vdd * vdd if edge == "rise" else 0.0
        out[edge] = (drawn - leaking - charging) * 1e12
    return out


def test_internal_energy_against_supply_charge(tmp_path):
    slews, index, _ = table("TINV_X1", "Z", "A", "rise_power")
    loads = external("TINV_X1", "Z", index)
    row, column = ENERGY_POINT
    found = transient_energy(tmp_path, slews[row], loads[column])
    expected = {edge: table("TINV_X1", "Z", "A", f"{edge}_power")[2][row][column] for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        assert within(found[edge], expected[edge], ENERGY_TOLERANCE), f"{edge}: {found} pJ simulated, {expected} pJ in the Liberty"

    # A swapped edge, or a load's CV^2 left in or taken twice
    cv2 = loads[column] * corner()["vdd"] ** 2
    assert not within(found["rise"], expected["fall"], ENERGY_TOLERANCE)
    assert not within(found["fall"], expected["rise"], ENERGY_TOLERANCE)
    for wrong in (found["rise"] + cv2, found["rise"] - cv2, 2 * found["rise"], found["rise"] / 2):
        assert not within(wrong, expected["rise"], ENERGY_TOLERANCE)


# delay of A to Z

# the fastest input, nearest the step that the estimate takes
DELAY_SLEW_INDEX = 0


def stack_resistance(folder):
    """Equivalent resistance in ohms of the pull-up (A low) and the pull-down (A high) with EN high: the mean of
    V/I at the start and the middle of Z's swing, with a source holding Z."""
    vdd = corner()["vdd"]
    body = [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"ven en 0 {vdd:g}", "va a 0 0", "vz z 0 0"]
    # A's level, and Z's at the start and middle of the swing
    cases = {"rise": (0.0, (0.0, vdd / 2)), "fall": (vdd, (vdd, vdd / 2))}
    control, names = [], []
    for edge, (a, levels) in cases.items():
        for k, z in enumerate(levels):
            control += [f"alter va dc = {a:g}", f"alter vz dc = {z:g}", "op", f"let {edge}_{k} = i(vz)",
                        f"echo xcheck {edge}_{k}=$&{edge}_{k}", "destroy all"]
            names.append(f"{edge}_{k}")
    values = printed(run(folder, deck("TINV_X1 output stacks", "TINV_X1", body, control)), names)

    out = {}
    for edge, (_, levels) in cases.items():
        # The pull-up drives current into the source on Z, which ngspice reports as positive
        sense = 1 if edge == "rise" else -1
        currents = [sense * values[f"{edge}_{k}"] for k in range(2)]
        if min(currents) <= 0:
            raise CrossError(f"Z {edge}: the stack drives {currents} A, not towards its rail")
        out[edge] = sum(abs(vdd - level if edge == "rise" else level) / i for level, i in zip(levels, currents)) / 2
    return out


def test_a_to_z_delay_against_stack_resistance(tmp_path):
    resistance = stack_resistance(tmp_path)
    _, index, _ = table("TINV_X1", "Z", "A", "cell_rise")
    load = external("TINV_X1", "Z", index)[-1]
    delays = {edge: table("TINV_X1", "Z", "A", f"cell_{edge}")[2][DELAY_SLEW_INDEX] for edge in ("rise", "fall")}
    # Intrinsic delay, taken from the table at its smallest load, is a fiftieth of the delay at the largest
    estimate = {edge: 0.69 * resistance[edge] * load * 1e-12 * 1e9 + delays[edge][0] for edge in delays}
    for edge in delays:
        assert within(estimate[edge], delays[edge][-1], DELAY_TOLERANCE), \
            f"Z {edge} at {load} pF: {estimate[edge]:.4g} ns estimated, {delays[edge][-1]} ns in the Liberty"

    # The edges differ enough at this point for the estimate of one to miss the other
    assert delays["rise"][-1] / delays["fall"][-1] > (1 + DELAY_TOLERANCE) ** 2
    assert not within(estimate["rise"], delays["fall"][-1], DELAY_TOLERANCE)
    assert not within(estimate["fall"], delays["rise"][-1], DELAY_TOLERANCE)


# helpers

def test_every_figure_comes_from_the_tt_corner():
    assert corner()["process"] == "tt"
    assert library().args == ["bosk_typ_1p20V_25C"]


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "NETLISTS", tmp_path)
    with pytest.raises(CrossError, match="run signoff extract"):
        netlist("TINV_X1")


def test_failed_ngspice_run_fails(tmp_path):
    text = "* missing include\n.include /nonexistent/nokit.spice\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(CrossError, match="ngspice ended with status"):
        run(tmp_path, text)


@pytest.mark.parametrize("case, message", [
    ("garbled_number.out", r"vvdd is '-1\.5747O-11', not a number"),
    ("empty_value.out", r"vz is '', not a number"),
    ("printed_twice.out", "va is printed twice"),
    ("missing_value.out", "ngspice printed no vz"),
    ("no_equals.out", "is not name=value"),
    ("no_lines.out", "ngspice printed no vvdd, va, vz"),
])
def test_garbled_ngspice_output_fails(case, message):
    with pytest.raises(CrossError, match=message):
        printed((CASES / case).read_text(), ["vvdd", "va", "vz"])


def test_ngspice_output_is_read():
    assert printed((CASES / "good.out").read_text(), ["vvdd", "va", "vz"]) == {"vvdd": -1.5747e-11, "va": -9.99201e-16, "vz": -1.4141e-11}


@pytest.mark.parametrize("case, message", [
    ("wrdata_word.txt", "line 2: .* is not numbers"),
    ("wrdata_short_row.txt", "line 3: not 2 pairs"),
    ("wrdata_times_differ.txt", "line 2: not 2 pairs"),
    ("wrdata_time_back.txt", "line 3: time does not increase"),
    ("wrdata_empty.txt", "holds 0 time points"),
])
def test_garbled_waveforms_fail(case, message):
    with pytest.raises(CrossError, match=message):
        waveforms(CASES / case, 2)


def test_waveforms_are_read():
    times, (current, z) = waveforms(CASES / "wrdata_good.txt", 2)
    assert times == [0.0, 1e-10, 2e-10]
    assert current == [-1e-11, -2e-5, -1e-11]
    assert z == [1.2, 0.6, 0.0]


def test_integral_of_a_ramp_and_a_step():
    times = [0.0, 1.0, 2.0, 4.0]
    assert integral(times, [0.0, 1.0, 2.0, 4.0], 0.0, 4.0) == pytest.approx(8.0)
    assert integral(times, [0.0, 1.0, 2.0, 4.0], 0.5, 3.0) == pytest.approx((9.0 - 0.25) / 2)
    assert integral(times, [1.0, 1.0, 3.0, 3.0], 1.0, 2.0) == pytest.approx(2.0)


@pytest.mark.parametrize("start, end", [(-0.1, 2.0), (1.0, 4.1), (2.0, 2.0), (3.0, 1.0)])
def test_integral_outside_the_waveform_fails(start, end):
    with pytest.raises(CrossError, match="is not inside"):
        integral([0.0, 1.0, 2.0, 4.0], [0.0, 1.0, 2.0, 4.0], start, end)


@pytest.mark.parametrize("figures, expected", [
    ({"A low": 2.9e-3, "A high": 3.0e-3}, ("A high", 3.0e-3)),
    ({"A low": 3.0e-3, "A high": 2.9e-3}, ("A low", 3.0e-3)),
    ({"A low": -1.0, "A high": -2.0}, ("A low", -1.0)),
])
def test_largest_in_both_orders(figures, expected):
    assert largest(figures) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(CrossError, match="no figures"):
        largest({})


@pytest.mark.parametrize("found, expected, inside", [
    (1.1999, 1.0, True), (1.2001, 1.0, False), (1.0, 1.1999, True), (1.0, 1.2001, False),
    (-1.1999, -1.0, True), (-1.2001, -1.0, False), (1.0, -1.0, False), (0.0, 0.0, False), (0.0, 1.0, False),
])
def test_within_just_inside_and_just_past(found, expected, inside):
    assert within(found, expected, 0.2) is inside


@pytest.mark.parametrize("when, levels", [("A&!EN&Z", {"A": 1, "EN": 0, "Z": 1}), ("!A0&A1&S", {"A0": 0, "A1": 1, "S": 1})])
def test_levels_of_when(when, levels):
    assert levels_of(when) == levels


@pytest.mark.parametrize("when", ["A&&EN", "A&!A", "A|EN", ""])
def test_unreadable_when_fails(when):
    with pytest.raises(CrossError, match="cannot read"):
        levels_of(when)
