"""Run the second-review study decks at tt, 1.2 V, 25 C and print their tables.

Each deck runs once in its own folder under build/study/, beside a copy of the
kit's .spiceinit, with one ngspice thread. A deck that does not run, an error
line from ngspice, or a bench whose set-up did not reach the intended state
stops the runner with a message, so no table is printed from a broken run.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
VDD = 1.2
DECKS = ("race_edges", "race_shrunk", "race_clockbar_sweep", "leakage_tinv", "device_length", "tdq_kit")

ASSIGNED = re.compile(r"^([iv]\(\w+\)|\w+)\s*=(.*)$")
TAIL = re.compile(r"(\s*\w+=\s*[-+0-9.eE]+)*\s*")
FAILED = re.compile(r"^meas\s+\w+\s+(\w+)\s.*failed!$")
MARKER = re.compile(r"^(point|state) (\S+)")


class StudyError(Exception):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech/ngspice/.spiceinit").is_file():
        raise StudyError(f"no ngspice set-up under {kit}")
    return kit


def run_deck(deck, kit):
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    folder = ROOT / "build" / "study" / deck
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(STUDY / f"{deck}.sp", folder)
    for include in STUDY.glob("*.inc"):
        shutil.copy(include, folder)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder)

    # The shell may carry another kit in PDK, and the .spiceinit reads it.
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"{deck}: ngspice exited {result.returncode}, see {folder}/ngspice.log")
    check_log(deck, log)
    return log


def check_log(deck, log):
    # ngspice reports each failed measurement a second time as an error at the
    # end of the log. Those are let through, since parse() records the
    # measurement as failed and the report judges it.
    failed = {match.group(1) for line in log.splitlines() if (match := FAILED.match(line.strip()))}
    for line in log.splitlines():
        if re.search(r"error|fatal", line, re.IGNORECASE):
            measure = re.match(r"\s*error:\s+measure\s+(\w+)\s", line, re.IGNORECASE)
            if measure and measure.group(1) in failed:
                continue
            raise StudyError(f"{deck}: {line.strip()}")


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise StudyError(f"no number in ngspice line {line!r}")
    return value


def parse(log):
    """Split the log at point and state markers into {marker: {name: value}}.

    A failed measurement is kept as None. A line that assigns a name but holds
    no clean number, a marker seen twice and a name seen twice in one block
    stop the run.
    """
    blocks = {"": {}}
    current = blocks[""]
    for line in log.splitlines():
        line = line.strip()
        if MARKER.match(line):
            if line in blocks:
                raise StudyError(f"marker {line!r} appears twice")
            current = blocks[line] = {}
            continue
        failed = FAILED.match(line)
        assigned = ASSIGNED.match(line)
        if failed:
            name, value = failed.group(1), None
        elif line.endswith("failed!"):
            raise StudyError(f"unparsed failed measurement {line!r}")
        elif assigned:
            name = assigned.group(1)
            text, tail = (assigned.group(2).split(None, 1) + ["", ""])[:2]
            if (tail and name.endswith(")")) or not TAIL.fullmatch(tail):
                raise StudyError(f"no number in ngspice line {line!r}")
            value = number(text, line)
        else:
            continue
        if name in current:
            raise StudyError(f"{name} appears twice in one block, at {line!r}")
        current[name] = value
    return blocks


def marker_value(marker):
    return number(marker.split()[-1].split("=")[-1], marker)


def points(deck, blocks, count):
    if blocks[""]:
        raise StudyError(f"{deck}: {', '.join(blocks[''])} found before the first marker")
    markers = [marker for marker in blocks if marker]
    if len(markers) != count:
        raise StudyError(f"{deck}: {len(markers)} points parsed, {count} expected")
    return markers


def percent(volts):
    return 100.0 * volts / VDD


def excursion(values, node, edge, pair, old, label):
    high, low = values.get(f"{node}_max_{edge}_{pair}"), values.get(f"{node}_min_{edge}_{pair}")
    if high is None or low is None:
        raise StudyError(f"{label} {pair}: {node} on the {edge} edge was not measured")
    return percent(max(high - old, old - low))


def race_rows(values, pairs, label, slave=True):
    rows = []
    for pair in pairs:
        old = VDD if pair.endswith("1") else 0.0
        need = {f"q1_before_{pair}": old, f"q2_before_{pair}": old,
                f"q1_after_{pair}": VDD - old, f"q2_after_{pair}": old}
        for name, target in need.items():
            value = values.get(name)
            if value is None or abs(value - target) > 0.1 * VDD:
                raise StudyError(f"{label} {pair}: {name} is {value}, set-up expected {target}")
        row = [label, int(old > 0)]
        row += [excursion(values, "q2", edge, pair, old, label) for edge in ("rise", "fall")]
        row += [excursion(values, "s1", edge, pair, old, label) if slave else None for edge in ("rise", "fall")]
        rows.append(row)
    return rows


def show(title, header, rows, formats):
    print(f"\n{title}")
    print("  ".join(f"{name:>14}" for name in header))
    for row in rows:
        cells = []
        for value, fmt in zip(row, formats):
            cells.append(f"{'-':>14}" if value is None else f"{value:>14{fmt}}")
        print("  ".join(cells))


def report_race(deck, log):
    blocks = parse(log)
    head = ["flip-flop", "old value", "Q2 rise %", "Q2 fall %", "slave rise %", "slave fall %"]
    formats = ["s", "d", ".3f", ".3f", ".3f", ".3f"]
    if deck == "race_clockbar_sweep":
        rows = []
        for marker in points(deck, blocks, 4):
            values = blocks[marker]
            label = f"L={marker_value(marker):g}u"
            if values.get("clki_delay_rise") is None or values.get("clki_delay_fall") is None:
                raise StudyError(f"{deck} {label}: CLKI does not switch inside the bench window")
            for row in race_rows(values, ("s0", "s1"), label):
                rows.append(row)
            print(f"{label}: CLK to CLKI {values['clki_delay_rise'] * 1e12:.0f} ps on the rising edge,"
                  f" {values['clki_delay_fall'] * 1e12:.0f} ps on the falling edge")
        show(f"{deck}: largest Q2 and slave-node excursion, % of VDD", head, rows, formats)
        return
    values = blocks[""]
    for name in ("clock_rise", "clock_fall", "clki_delay_rise", "clki_delay_fall"):
        if values.get(name) is None:
            raise StudyError(f"{deck}: {name} was not measured")
    if deck == "race_edges":
        rows = race_rows(values, ("t0", "t1"), "DFF_TGMS") + race_rows(values, ("k0", "k1"), "dfrbp_1", slave=False)
    else:
        rows = race_rows(values, ("s0", "s1"), "DFF_TGMS shrunk")
    print(f"\n{deck}: clock 20-80% {values['clock_rise'] * 1e9:.4f} ns rising,"
          f" {values['clock_fall'] * 1e9:.4f} ns falling; CLK to CLKI"
          f" {values['clki_delay_rise'] * 1e12:.0f} ps rising, {values['clki_delay_fall'] * 1e12:.0f} ps falling")
    show(f"{deck}: largest Q2 and slave-node excursion, % of VDD", head, rows, formats)


LEAKAGE_CELLS = {"p": "TINV_X1", "l": "TINV_X1 long L", "k": "einvn_2"}


def leakage_states(blocks):
    """Rows of the leakage table and the worst drawn current per (cell, Z floating)."""
    modes = {"f": "floating", "0": "0", "1": "VDD"}
    rows = []
    worst = {}
    levels = []
    for marker in points("leakage_tinv", blocks, 2):
        values = blocks[marker]
        a_level = marker_value(marker)
        if a_level not in (0.0, VDD):
            raise StudyError(f"leakage_tinv: A at {a_level} V in {marker!r}, 0 or {VDD} expected")
        a_high = a_level == VDD
        levels.append(a_high)
        for cell, name in LEAKAGE_CELLS.items():
            for mode, zname in modes.items():
                tag = cell + mode
                at_vdd = [f"vdd_{tag}"]
                if cell == "k":
                    at_vdd.append(f"ven_{tag}")
                if a_high:
                    at_vdd.append(f"va_{tag}")
                if mode == "1":
                    at_vdd.append(f"vz_{tag}")
                try:
                    drawn = sum(-values[f"i({source})"] for source in at_vdd)
                    supply = -values[f"i(vdd_{tag})"]
                    ground = values[f"i(vss_{tag})"]
                    pin = None if mode == "f" else -values[f"i(vz_{tag})"]
                    level = values[f"v(z_{tag})"]
                except KeyError as missing:
                    raise StudyError(f"leakage_tinv: {missing} missing for {tag}, {marker}")
                rows.append([name, int(a_high), zname, level, supply * 1e12, ground * 1e12,
                             None if pin is None else pin * 1e12, drawn * 1e12])
                key = (name, mode == "f")
                worst[key] = max(worst[key], drawn) if key in worst else drawn
    if sorted(levels) != [False, True]:
        raise StudyError("leakage_tinv: A was not run at both 0 and VDD")
    for floating in (True, False):
        if worst[("einvn_2", floating)] <= 0:
            raise StudyError("leakage_tinv: einvn_2 draws no current in its worst state")
    return rows, worst


def report_leakage(log):
    rows, worst = leakage_states(parse(log))
    head = ["cell", "A", "Z", "V(Z)", "I(VDD) pA", "I(VSS) pA", "I(Z) pA", "drawn pA"]
    show("leakage_tinv: EN low, currents in pA (I(Z) flows into the pin)", head, rows,
         ["s", "d", "s", ".3f", ".2f", ".2f", ".2f", ".2f"])
    print("\nworst state, drawn from sources held at VDD (pA)")
    kit_all = max(worst[("einvn_2", True)], worst[("einvn_2", False)])
    kit_float = worst[("einvn_2", True)]
    for name in LEAKAGE_CELLS.values():
        every = max(worst[(name, True)], worst[(name, False)])
        floating = worst[(name, True)]
        print(f"{name:>16}: Z floating {floating * 1e12:8.2f} ({100 * floating / kit_float:5.1f}% of kit)"
              f"   all states {every * 1e12:8.2f} ({100 * every / kit_all:5.1f}% of kit)")


def report_devices(log):
    blocks = parse(log)
    rows = []
    for marker in points("device_length", blocks, 5):
        values = blocks[marker]
        try:
            rows.append([marker_value(marker), -values["i(vdn)"] * 1e12, values["i(vdp)"] * 1e12,
                         -values["i(vgno)"] * 1e12, values["i(vgpo)"] * 1e12])
        except KeyError as missing:
            raise StudyError(f"device_length: {missing} missing at {marker}")
    head = ["L um", "N off pA", "P off pA", "N gate on pA", "P gate on pA"]
    show("device_length: N W 0.74u, P W 1.12u, |Vds| or |Vgs| 1.2 V", head, rows,
         [".2f", ".2f", ".2f", ".2f", ".2f"])


def tdq_sweep(blocks):
    """Rows of the tD-Q table, the least tD-Q and its offset per data edge, and the largest failing offset."""
    rows = []
    best = {}
    failure = {}
    for marker in points("tdq_kit", blocks, 21):
        values = blocks[marker]
        offset = marker_value(marker)
        row = [offset]
        for edge, final in (("rise", VDD), ("fall", 0.0)):
            where = f"data {edge} at {offset:g} ps"
            if f"clock_q_{edge}" not in values:
                raise StudyError(f"tdq_kit: clock_q_{edge} was not measured for {where}")
            delay = values[f"clock_q_{edge}"]
            end = values.get(f"q_end_{edge}")
            if end is None:
                raise StudyError(f"tdq_kit: no final Q for {where}")
            settled = abs(end - final) <= 0.1 * VDD
            if delay is None and settled:
                raise StudyError(f"tdq_kit: Q holds the new value for {where} but did not switch after the clock edge")
            if delay is not None and delay <= 0:
                raise StudyError(f"tdq_kit: Q switched before the clock edge for {where}")
            if delay is None or not settled:
                row += [None, None]
                failure[edge] = max(failure[edge], offset) if edge in failure else offset
                continue
            total = offset + delay * 1e12
            row += [delay * 1e12, total]
            if edge not in best or total < best[edge][0]:
                best[edge] = (total, offset)
        rows.append(row)
    for edge in ("rise", "fall"):
        if edge not in best:
            raise StudyError(f"tdq_kit: no passing point for data {edge}")
        if edge not in failure:
            raise StudyError(f"tdq_kit: the sweep did not reach a failing offset for data {edge}")
    return rows, best, failure


def report_tdq(log):
    blocks = parse(log)
    rows, best, failure = tdq_sweep(blocks)
    first = blocks[next(marker for marker in blocks if marker)]
    for name in ("clock_slew", "data_slew_rise", "data_slew_fall"):
        if first.get(name) is None:
            raise StudyError(f"tdq_kit: {name} was not measured")
    print(f"\ntdq_kit: 20-80% clock {first['clock_slew'] * 1e12:.1f} ps, data rising"
          f" {first['data_slew_rise'] * 1e12:.1f} ps, falling {first['data_slew_fall'] * 1e12:.1f} ps")
    head = ["offset ps", "clk-Q rise ps", "tD-Q rise ps", "clk-Q fall ps", "tD-Q fall ps"]
    show("tdq_kit: sg13g2_dfrbp_1, load 10 fF", head, rows, [".0f", ".1f", ".1f", ".1f", ".1f"])
    for edge in ("rise", "fall"):
        total, offset = best[edge]
        print(f"data {edge}: minimum tD-Q {total:.1f} ps at offset {offset:.0f} ps,"
              f" first failing offset {failure[edge]:.0f} ps")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("decks", nargs="*", default=list(DECKS))
    args = parser.parse_args()
    try:
        kit = kit_folder()
        for deck in args.decks:
            if deck not in DECKS:
                raise StudyError(f"unknown deck {deck}")
            log = run_deck(deck, kit)
            if deck.startswith("race"):
                report_race(deck, log)
            elif deck == "leakage_tinv":
                report_leakage(log)
            elif deck == "device_length":
                report_devices(log)
            else:
                report_tdq(log)
    except StudyError as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
