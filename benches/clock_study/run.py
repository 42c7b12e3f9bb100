"""Local clock study of DFF_TGMS_X1: CLK and one local inverter against two local inverters.

Each scheme runs the race, tD-Q and clock benches at every corner of the BOSK specification, on the schematics
of this folder or on the netlists that ``signoff extract`` wrote under build/clock_study/extracted/. Every deck
runs in its own folder under build/clock_study/ beside a copy of the kit's .spiceinit, with one ngspice thread,
and the runner prints one table per view and corner. A deck that does not run, an error line from ngspice, a
missing or garbled figure, or a bench whose set-up did not reach its intended state stops the runner.
"""

import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
BUILD = ROOT / "build" / "clock_study"
LIMITS = ROOT / "signoff" / "bosk.limits.toml"
sys.path.insert(0, str(ROOT / "pcells" / "python"))

_spec = importlib.util.spec_from_file_location("study_run", ROOT / "benches" / "study" / "run.py")
_study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_study)
StudyError = _study.StudyError
parse = _study.parse
check_log = _study.check_log
marker_value = _study.marker_value
kit_folder = _study.kit_folder

CELLS = {"clk1": "DFF_TGMS_X1_CLK1", "clk2": "DFF_TGMS_X1"}
REFERENCE = "dff_tgms"
SCHEMES = {"clk1": "CLK and one local inverter", "clk2": "two local inverters"}
LAYOUTS = {"clk1": BUILD / "gds" / "DFF_TGMS_X1_CLK1.gds", "clk2": ROOT / "build" / "gds" / "DFF_TGMS_X1.gds"}
VIEWS = ("schematic", "extracted")
BENCHES = ("race", "tdq", "clock")

# The lists of race.sp and tdq.sp, in their order.
RAMPS_NS = (4.18, 10.0, 25.0, 60.0, 150.0)
OFFSETS_PS = (400.0, 250.0, 200.0, 175.0, 150.0, 125.0, 110.0, 90.0, 70.0, 50.0, 30.0)

# tdq.sp and clock.sp drive CLK with 0.1667 ns ramps, race.sp with the ramp of the point.
CLOCK_SLEW_NS = 0.1
SLEW_TOLERANCE = 0.02
SETTLED = 0.1
CHARGE_BALANCE = 0.05

# Electrical oxide thickness of the kit's lv PSP models (toxo in sg13g2_moslv_parm.lib), for the hand estimate.
TOX_NM = {"n": 2.2404, "p": 1.9704}
EPSILON_OXIDE = 3.9 * 8.854e-3  # fF/um


def specification(path=LIMITS):
    """Corners {name: (process, vdd, temp)} and the race limit in % of vdd, from the locked specification."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the specification {path}: {error}")
    corners = {}
    for corner in limits.get("corner", []):
        try:
            corners[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{path}: corner {corner!r} lacks a process, vdd or temp")
    race = [spec for spec in limits.get("spec", []) if spec.get("name") == "race_tgms"]
    if not corners or len(race) != 1 or "max" not in race[0]:
        raise StudyError(f"{path}: no corners or no race_tgms limit")
    return corners, float(race[0]["max"])


def reference_netlist():
    """The DFF_TGMS schematic of the second-review study, its slave node s1 renamed sa for the race deck."""
    source = ROOT / "benches" / "study" / "dff_tgms.inc"
    if not source.is_file():
        raise StudyError(f"no second-review schematic {source}")
    text = re.sub(r"\bs1\b", "sa", source.read_text())
    if " sa " not in text:
        raise StudyError(f"{source} has no slave node s1")
    path = BUILD / "reference" / "dff_tgms.inc"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def netlist(view, scheme):
    """The netlist file of a scheme in one view. An extracted netlist must be newer than its layout."""
    if view == "reference":
        return reference_netlist()
    if view == "schematic":
        return STUDY / f"schematic_{scheme}.inc"
    path = BUILD / "extracted" / f"{CELLS[scheme]}.spice"
    layout = LAYOUTS[scheme]
    if not path.is_file():
        raise StudyError(f"no extracted netlist {path}; run signoff extract as doc/clock_study.rst gives")
    if not layout.is_file():
        raise StudyError(f"no layout {layout} for {CELLS[scheme]}")
    if path.stat().st_mtime < layout.stat().st_mtime:
        raise StudyError(f"{path} is older than {layout}; extract it again")
    header = f".subckt {CELLS[scheme]} ".lower()
    if not any(line.lower().startswith(header) for line in path.read_text().splitlines()):
        raise StudyError(f"{path} defines no subcircuit {CELLS[scheme]}")
    return path


def cell_include(corner, process, vdd, temp, source, cell):
    # The benches instantiate dff, so one deck serves both schemes and both views.
    return (f"* {cell} from {source}, corner {corner}\n"
            f".lib cornerMOSlv.lib mos_{process}\n"
            f".temp {temp:g}\n"
            f".param vdd={vdd:g}\n"
            f".include {source}\n"
            f".subckt dff D CLK Q VDD VSS\n"
            f"xcell D CLK Q VDD VSS {cell}\n"
            f".ends\n")


def run_deck(bench, view, corner, scheme, corners, kit):
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    source = netlist(view, scheme)
    process, vdd, temp = corners[corner]
    folder = BUILD / f"{view}_{corner}_{scheme}_{bench}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(STUDY / f"{bench}.sp", folder)
    shutil.copy(source, folder)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder)
    cell = REFERENCE if view == "reference" else CELLS[scheme]
    (folder / "cell.inc").write_text(cell_include(corner, process, vdd, temp, source.name, cell))

    # The shell may carry another kit in PDK, and the .spiceinit reads it.
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=env, capture_output=True, text=True)
    seconds = time.perf_counter() - start
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    name = folder.name
    if result.returncode != 0:
        raise StudyError(f"{name}: ngspice exited {result.returncode}, see {folder}/ngspice.log")
    check_log(name, log)
    return log, seconds


def measured(values, name, where):
    value = values.get(name)
    if value is None:
        raise StudyError(f"{where}: {name} was not measured")
    return value


def blocks_in_order(blocks, expected, where):
    """The marker blocks of a log as a list matching the expected values of the sweep, in order."""
    if blocks.get(""):
        raise StudyError(f"{where}: {', '.join(blocks[''])} found before the first marker")
    markers = [marker for marker in blocks if marker]
    values = [marker_value(marker) for marker in markers]
    if len(values) != len(expected) or any(abs(a - b) > 1e-9 * max(1.0, abs(b)) for a, b in zip(values, expected)):
        raise StudyError(f"{where}: points {values} found, {list(expected)} expected")
    return [blocks[marker] for marker in markers]


def check_supply(values, vdd, where):
    supply = measured(values, "supply", where)
    if abs(supply - vdd) > 1e-3:
        raise StudyError(f"{where}: supply at {supply} V, the corner gives {vdd} V")


def check_slew(value, target_ns, where):
    if abs(value * 1e9 - target_ns) > SLEW_TOLERANCE * target_ns:
        raise StudyError(f"{where}: clock 20-80% is {value * 1e9:.4f} ns, {target_ns:.4f} ns expected")


def excursion_pct(values, node, pair, old, vdd, where):
    worst = 0.0
    for edge in ("rise", "fall"):
        high = measured(values, f"{node}_max_{edge}_{pair}", where)
        low = measured(values, f"{node}_min_{edge}_{pair}", where)
        worst = max(worst, high - old, old - low)
    return 100.0 * worst / vdd


def race_figures(blocks, vdd, limit, where="race"):
    """Per ramp the largest Q2 and slave-node excursion over both edges and both old values, in % of vdd, and the
    margin: the slowest ramp of the list up to which every ramp keeps Q2 within the limit (None if the first
    fails)."""
    rows = []
    for ramp, values in zip(RAMPS_NS, blocks_in_order(blocks, RAMPS_NS, where)):
        point = f"{where} at {ramp:g} ns"
        check_supply(values, vdd, point)
        for name in ("clock_rise", "clock_fall"):
            check_slew(measured(values, name, point), 0.6 * ramp, point)
        q2 = slave = 0.0
        for pair in ("0", "1"):
            old = vdd if pair == "1" else 0.0
            need = {f"q1_before_{pair}": old, f"q2_before_{pair}": old, f"q1_after_{pair}": vdd - old}
            for name, target in need.items():
                value = measured(values, name, point)
                if abs(value - target) > SETTLED * vdd:
                    raise StudyError(f"{point}: {name} is {value}, set-up expected {target}")
            q2 = max(q2, excursion_pct(values, "q2", pair, old, vdd, point))
            slave = max(slave, excursion_pct(values, "s2", pair, old, vdd, point))
        rows.append((ramp, q2, slave, q2 <= limit))
    margin = None
    for ramp, _, _, passed in rows:
        if not passed:
            break
        margin = ramp
    return rows, margin


def tdq_edge(values, prefix, edge, offset, vdd, where):
    """tD-Q in ps of one instance at one offset, or None where Q did not take the new value."""
    final = vdd if edge == "rise" else 0.0
    delay = values.get(f"{prefix}clock_q_{edge}", "missing")
    if delay == "missing":
        raise StudyError(f"{where}: {prefix}clock_q_{edge} was not measured")
    end = measured(values, f"{prefix}q_end_{edge}", where)
    settled = abs(end - final) <= SETTLED * vdd
    if delay is None and settled:
        raise StudyError(f"{where}: {prefix}Q holds the new value for data {edge} but did not switch after the edge")
    if delay is not None and delay <= 0:
        raise StudyError(f"{where}: {prefix}Q switched before the clock edge for data {edge}")
    if delay is None or not settled:
        return None
    return offset + delay * 1e12


def least_tdq(points, where):
    """The least tD-Q and its offset from [(offset, tD-Q or None)] in falling offset order. The sweep must end in
    a failing offset and may not pass again below it."""
    best = None
    failed = None
    for offset, total in points:
        if total is None:
            failed = offset if failed is None else failed
            continue
        if failed is not None:
            raise StudyError(f"{where}: passes at {offset:g} ps below the failing offset {failed:g} ps")
        if best is None or total < best[0]:
            best = (total, offset)
    if best is None:
        raise StudyError(f"{where}: no passing offset")
    if failed is None:
        raise StudyError(f"{where}: the sweep did not reach a failing offset")
    return best


def tdq_figures(blocks, vdd, where="tdq"):
    """{(instance, edge): (least tD-Q in ps, offset in ps)} for the cell ("cell") and the kit's dfrbp_1 ("kit")."""
    sweeps = {(instance, edge): [] for instance in ("cell", "kit") for edge in ("rise", "fall")}
    for offset, values in zip(OFFSETS_PS, blocks_in_order(blocks, OFFSETS_PS, where)):
        point = f"{where} at {offset:g} ps"
        check_supply(values, vdd, point)
        check_slew(measured(values, "clock_slew", point), CLOCK_SLEW_NS, point)
        for instance, prefix in (("cell", ""), ("kit", "kit_")):
            for edge in ("rise", "fall"):
                sweeps[(instance, edge)].append((offset, tdq_edge(values, prefix, edge, offset, vdd, point)))
    return {key: least_tdq(points, f"{where} {key[0]} data {key[1]}") for key, points in sweeps.items()}


def clock_figures(blocks, vdd, where="clock"):
    """CLK pin capacitance in fF (charge into the pin over the rising edge over vdd) and the energy in fJ drawn
    from the supply over one period, each the greater over D at 0 and at 1, with the D that gave it."""
    values = blocks.get("", {})
    if len(blocks) != 1:
        raise StudyError(f"{where}: unexpected markers {[marker for marker in blocks if marker]}")
    check_supply(values, vdd, where)
    check_slew(measured(values, "clock_slew", where), CLOCK_SLEW_NS, where)
    capacitance = energy = None
    for level in ("0", "1"):
        point = f"{where} D={level}"
        q = measured(values, f"q_level_{level}", point)
        if abs(q - (vdd if level == "1" else 0.0)) > SETTLED * vdd:
            raise StudyError(f"{point}: Q is at {q} V and does not hold D")
        charged = -measured(values, f"charge_clk_rise_{level}", point)
        returned = measured(values, f"charge_clk_fall_{level}", point)
        drawn = -measured(values, f"charge_vdd_{level}", point)
        if charged <= 0 or drawn <= 0:
            raise StudyError(f"{point}: no charge drawn from the clock or the supply")
        if abs(charged - returned) > CHARGE_BALANCE * charged:
            raise StudyError(f"{point}: CLK takes {charged:.4g} C on the rising edge and gives back {returned:.4g} C")
        pin = (1e15 * charged / vdd, int(level))
        cycle = (1e15 * drawn * vdd, int(level))
        capacitance = pin if capacitance is None or pin[0] > capacitance[0] else capacitance
        energy = cycle if energy is None or cycle[0] > energy[0] else energy
    return capacitance, energy


def recipe():
    spec = importlib.util.spec_from_file_location("DFF_TGMS_X1", ROOT / "cells" / "DFF_TGMS_X1" / "DFF_TGMS_X1.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sites(devices, pins):
    from bosk import core, template

    cell = core.Cell("clock_study", template.load())
    for device in devices:
        cell.add_device(*device)
    for pin in pins:
        cell.add_pin(pin)
    cell.generate()
    return cell.info().columns


def layout_sites(path, name):
    """Sites of a drawn cell, from the width of its boundary in the GDS."""
    import klayout.db as db
    from bosk import template

    if not Path(path).is_file():
        raise StudyError(f"no layout {path}")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise StudyError(f"{path} holds no cell {name}")
    boundary = cell.bbox_per_layer(layout.layer(189, 4))
    if boundary.empty():
        raise StudyError(f"{path}: {name} has no boundary")
    return boundary.width() * layout.dbu * 1000 / template.load().site_width


def gate_area(devices, net):
    """Gate area in um2 of N and of P devices whose gate is net, from recipe tuples."""
    area = {"n": 0.0, "p": 0.0}
    for kind, _, _, gate, _, width, length, *_ in devices:
        if gate == net:
            area["p" if kind == 1 else "n"] += width * length * 1e-6
    return area


def oxide_capacitance(area):
    """Cox times gate area in fF."""
    return sum(EPSILON_OXIDE / (TOX_NM[kind] * 1e-3) * value for kind, value in area.items())


def margin_text(margin):
    if margin is None:
        return "none"
    return f">= {margin:g}" if margin == RAMPS_NS[-1] else f"{margin:g}"


def show(title, head, rows):
    widths = [max(len(str(row[column])) for row in [head] + rows) for column in range(len(head))]
    print(f"\n{title}")
    for row in [head] + rows:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())


def summary(view, corner, corners, figures, area, limit):
    _, vdd, temp = corners[corner]
    head = ["figure"] + [SCHEMES[scheme] for scheme in CELLS]
    rows = []

    def row(label, text):
        rows.append([label] + [text(figures[scheme]) if scheme in figures else "-" for scheme in CELLS])

    if all("race" in figures.get(scheme, {}) for scheme in CELLS):
        row(f"Q2 excursion at {RAMPS_NS[0]:g} ns, % of vdd", lambda f: f"{f['race'][0][0][1]:.3f}")
        row(f"slave node excursion at {RAMPS_NS[0]:g} ns, % of vdd", lambda f: f"{f['race'][0][0][2]:.2f}")
        row(f"slowest ramp with Q2 within {limit:g}%, ns", lambda f: margin_text(f["race"][1]))
    if all("tdq" in figures.get(scheme, {}) for scheme in CELLS):
        for edge, label in (("rise", "rising"), ("fall", "falling")):
            row(f"least tD-Q, {label} D, ps (offset)",
                lambda f, edge=edge: "{:.1f} ({:g})".format(*f["tdq"][("cell", edge)]))
            row("  same, % of sg13g2_dfrbp_1",
                lambda f, edge=edge: f"{100 * f['tdq'][('cell', edge)][0] / f['tdq'][('kit', edge)][0]:.1f}")
    if all("clock" in figures.get(scheme, {}) for scheme in CELLS):
        row("CLK pin capacitance, fF (D)", lambda f: "{:.2f} ({})".format(*f["clock"][0]))
        row("clock energy per cycle from vdd, fJ (D)", lambda f: "{:.2f} ({})".format(*f["clock"][1]))
        row("  with C(pin) vdd^2 of the clock driver, fJ",
            lambda f: f"{f['clock'][1][0] + f['clock'][0][0] * vdd ** 2:.2f}")
    rows.append(["area in sites"] + [str(area[scheme]) for scheme in CELLS])
    show(f"{view}, {corner} ({vdd:g} V, {temp:g} C)", head, rows)

    if all("race" in figures.get(scheme, {}) for scheme in CELLS):
        ramp_rows = []
        for index, ramp in enumerate(RAMPS_NS):
            cells = [f"{ramp:g}"]
            for scheme in CELLS:
                _, q2, slave, passed = figures[scheme]["race"][0][index]
                cells.append(f"{q2:.3f} / {slave:.2f}{'' if passed else ' (fails)'}")
            ramp_rows.append(cells)
        show(f"{view}, {corner}: Q2 / slave node excursion, % of vdd, per ramp",
             ["ramp ns"] + [SCHEMES[scheme] for scheme in CELLS], ramp_rows)
    if all("tdq" in figures.get(scheme, {}) for scheme in CELLS):
        kit = figures["clk2"]["tdq"]
        print(f"sg13g2_dfrbp_1 in the same decks: least tD-Q {kit[('kit', 'rise')][0]:.1f} ps rising D"
              f" at {kit[('kit', 'rise')][1]:g} ps, {kit[('kit', 'fall')][0]:.1f} ps falling D at"
              f" {kit[('kit', 'fall')][1]:g} ps")


def hand_estimates(devices_by_scheme, corners):
    print("\nhand estimate: Cox times gate area, without junctions and wires")
    for scheme, devices in devices_by_scheme.items():
        pin = oxide_capacitance(gate_area(devices, "CLK"))
        inner = sum(oxide_capacitance(gate_area(devices, net)) for net in ("CLKB", "CLKI"))
        energies = ", ".join(f"{corner} {inner * vdd ** 2:.2f} fJ" for corner, (_, vdd, _) in corners.items())
        print(f"{SCHEMES[scheme]}: CLK {pin:.2f} fF; CLKB and CLKI {inner:.2f} fF, C V^2 {energies}")


def check_race(corners, limit, kit):
    # The second-review study ran this schematic with a 4.179 ns ramp on its own race deck.
    log, seconds = run_deck("race", "reference", "tt", "study", corners, kit)
    rows, margin = race_figures(parse(log), corners["tt"][1], limit, "reference_tt_study_race")
    _, q2, slave, _ = rows[0]
    print(f"second-review schematic of DFF_TGMS at tt, {RAMPS_NS[0]:g} ns ramps: Q2 {q2:.3f}% and slave node"
          f" {slave:.2f}% of vdd at most, slowest ramp with Q2 within {limit:g}%: {margin_text(margin)} ns,"
          f" in {seconds:.0f} s")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--view", choices=VIEWS, action="append", help="default: both")
    parser.add_argument("--corner", action="append", help="default: every corner of the specification")
    parser.add_argument("--bench", choices=BENCHES, action="append", help="default: all three")
    parser.add_argument("--jobs", type=int, default=1, help="decks run at once, one ngspice thread each")
    parser.add_argument("--check", action="store_true",
                        help="run only the race deck at tt on the schematic of the second-review study")
    args = parser.parse_args()
    try:
        corners, limit = specification()
        kit = kit_folder()
        if args.check:
            check_race(corners, limit, kit)
            return 0
        views = args.view or list(VIEWS)
        corner_names = args.corner or list(corners)
        benches = args.bench or list(BENCHES)
        for corner in corner_names:
            if corner not in corners:
                raise StudyError(f"unknown corner {corner}")

        module = recipe()
        devices = {scheme: module.devices(clock_inverters=int(scheme[-1])) for scheme in CELLS}
        area = {scheme: sites(devices[scheme], module.PINS) for scheme in CELLS}
        for scheme in CELLS:
            drawn = layout_sites(LAYOUTS[scheme], CELLS[scheme])
            if abs(drawn - area[scheme]) > 1e-6:
                raise StudyError(f"{CELLS[scheme]}: the core gives {area[scheme]} sites, the layout {drawn:g}")
        print("area: " + ", ".join(f"{CELLS[scheme]} {area[scheme]} sites in the core and in the GDS"
                                   for scheme in CELLS))

        jobs = [(bench, view, corner, scheme) for view in views for corner in corner_names
                for scheme in CELLS for bench in benches]
        for view in views:
            for scheme in CELLS:
                netlist(view, scheme)
        start = time.perf_counter()
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {job: pool.submit(run_deck, *job, corners, kit) for job in jobs}
            logs = {job: future.result() for job, future in futures.items()}
        wall = time.perf_counter() - start

        figures = {}
        for (bench, view, corner, scheme), (log, seconds) in logs.items():
            where = f"{view}_{corner}_{scheme}_{bench}"
            vdd = corners[corner][1]
            blocks = parse(log)
            if bench == "race":
                result = race_figures(blocks, vdd, limit, where)
            elif bench == "tdq":
                result = tdq_figures(blocks, vdd, where)
            else:
                result = clock_figures(blocks, vdd, where)
            figures.setdefault((view, corner), {}).setdefault(scheme, {})[bench] = result

        for view in views:
            for corner in corner_names:
                summary(view, corner, corners, figures[(view, corner)], area, limit)
        hand_estimates(devices, {name: corners[name] for name in corner_names})
        print("\nrun times, s: " + ", ".join(f"{view}_{corner}_{scheme}_{bench} {seconds:.0f}"
                                             for (bench, view, corner, scheme), (_, seconds) in logs.items()))
        print(f"{len(jobs)} decks in {wall:.0f} s with {max(1, args.jobs)} at once")
    except StudyError as error:
        print(f"clock study failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
