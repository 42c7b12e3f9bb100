"""Run the second-review study decks at tt, 1.2 V, 25 C and print their tables.

Each deck runs once in its own folder under build/study/, beside a copy of the
kit's .spiceinit, with one ngspice thread. A deck that does not run, an error
line from ngspice, or a bench whose set-up did not reach the intended state
stops the runner with a message, so no table is printed from a broken run.
"""

import argparse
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

MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")
PRINTED = re.compile(r"^([iv]\(\w+\))\s*=\s*([-+0-9.eE]+)$")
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
    folder = ROOT / "build" / "study" / deck
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(STUDY / f"{deck}.sp", folder)
    for include in STUDY.glob("*.inc"):
        shutil.copy(include, folder)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder)

    # The shell may carry another kit in PDK, and the .spiceinit reads it.
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"{deck}: ngspice exited {result.returncode}, see {folder}/ngspice.log")
    for line in log.splitlines():
        if re.search(r"error|fatal", line, re.IGNORECASE) and "measure" not in line:
            raise StudyError(f"{deck}: {line.strip()}")
    return log


def parse(log):
    """Split the log at point and state markers into {marker: {name: value}}."""
    blocks = {"": {}}
    current = blocks[""]
    for line in log.splitlines():
        line = line.strip()
        marker = MARKER.match(line)
        if marker:
            current = blocks.setdefault(line, {})
            continue
        if line.endswith("failed!"):
            current[line.split()[2]] = None
            continue
        match = PRINTED.match(line) or MEASURE.match(line)
        if match:
            current[match.group(1)] = float(match.group(2))
    return blocks


def percent(volts):
    return 100.0 * volts / VDD


def race_rows(values, pairs, label):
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
        for edge in ("rise", "fall"):
            high, low = values[f"q2_max_{edge}_{pair}"], values[f"q2_min_{edge}_{pair}"]
            row.append(percent(max(high - old, old - low)))
        for edge in ("rise", "fall"):
            high, low = values.get(f"s1_max_{edge}_{pair}"), values.get(f"s1_min_{edge}_{pair}")
            row.append(None if high is None else percent(max(high - old, old - low)))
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
        for marker, values in blocks.items():
            if not marker:
                continue
            length = marker.split()[-1]
            label = f"L={length}u"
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
        rows = race_rows(values, ("t0", "t1"), "DFF_TGMS") + race_rows(values, ("k0", "k1"), "dfrbp_1")
    else:
        rows = race_rows(values, ("s0", "s1"), "DFF_TGMS shrunk")
    print(f"\n{deck}: clock 20-80% {values['clock_rise'] * 1e9:.4f} ns rising,"
          f" {values['clock_fall'] * 1e9:.4f} ns falling; CLK to CLKI"
          f" {values['clki_delay_rise'] * 1e12:.0f} ps rising, {values['clki_delay_fall'] * 1e12:.0f} ps falling")
    show(f"{deck}: largest Q2 and slave-node excursion, % of VDD", head, rows, formats)


def report_leakage(log):
    blocks = parse(log)
    cells = {"p": "TINV_X1", "l": "TINV_X1 long L", "k": "einvn_2"}
    modes = {"f": "floating", "0": "0", "1": "VDD"}
    rows = []
    worst = {}
    for marker, values in blocks.items():
        if not marker:
            continue
        a_high = marker.endswith("1.2")
        for cell, name in cells.items():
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
                worst[key] = max(worst.get(key, 0.0), drawn)
    if len(rows) != 18:
        raise StudyError(f"leakage_tinv: {len(rows)} states parsed, 18 expected")
    head = ["cell", "A", "Z", "V(Z)", "I(VDD) pA", "I(VSS) pA", "I(Z) pA", "drawn pA"]
    show("leakage_tinv: EN low, currents in pA (I(Z) flows into the pin)", head, rows,
         ["s", "d", "s", ".3f", ".2f", ".2f", ".2f", ".2f"])
    print("\nworst state, drawn from sources held at VDD (pA)")
    kit_all = max(worst[("einvn_2", True)], worst[("einvn_2", False)])
    kit_float = worst[("einvn_2", True)]
    for name in cells.values():
        every = max(worst[(name, True)], worst[(name, False)])
        floating = worst[(name, True)]
        print(f"{name:>16}: Z floating {floating * 1e12:8.2f} ({100 * floating / kit_float:5.1f}% of kit)"
              f"   all states {every * 1e12:8.2f} ({100 * every / kit_all:5.1f}% of kit)")


def report_devices(log):
    blocks = parse(log)
    rows = []
    for marker, values in blocks.items():
        if not marker:
            continue
        try:
            rows.append([float(marker.split()[-1]), -values["i(vdn)"] * 1e12, values["i(vdp)"] * 1e12,
                         -values["i(vgno)"] * 1e12, values["i(vgpo)"] * 1e12])
        except KeyError as missing:
            raise StudyError(f"device_length: {missing} missing at {marker}")
    if len(rows) != 5:
        raise StudyError(f"device_length: {len(rows)} lengths parsed, 5 expected")
    head = ["L um", "N off pA", "P off pA", "N gate on pA", "P gate on pA"]
    show("device_length: N W 0.74u, P W 1.12u, |Vds| or |Vgs| 1.2 V", head, rows,
         [".2f", ".2f", ".2f", ".2f", ".2f"])


def report_tdq(log):
    blocks = parse(log)
    rows = []
    best = {}
    failure = {}
    for marker, values in blocks.items():
        if not marker:
            continue
        offset = float(marker.split()[-1])
        row = [offset]
        for edge, final in (("rise", VDD), ("fall", 0.0)):
            delay = values.get(f"clock_q_{edge}")
            end = values.get(f"q_end_{edge}")
            if end is None:
                raise StudyError(f"tdq_kit: no final Q for {edge} at {offset} ps")
            if delay is None or abs(end - final) > 0.1 * VDD:
                row += [None, None]
                failure[edge] = max(failure.get(edge, -1e9), offset)
                continue
            total = offset + delay * 1e12
            row += [delay * 1e12, total]
            if edge not in best or total < best[edge][0]:
                best[edge] = (total, offset)
        rows.append(row)
    first = blocks[next(marker for marker in blocks if marker)]
    print(f"\ntdq_kit: 20-80% clock {first['clock_slew'] * 1e12:.1f} ps, data rising"
          f" {first['data_slew_rise'] * 1e12:.1f} ps, falling {first['data_slew_fall'] * 1e12:.1f} ps")
    head = ["offset ps", "clk-Q rise ps", "tD-Q rise ps", "clk-Q fall ps", "tD-Q fall ps"]
    show("tdq_kit: sg13g2_dfrbp_1, load 10 fF", head, rows, [".0f", ".1f", ".1f", ".1f", ".1f"])
    for edge in ("rise", "fall"):
        if edge not in best:
            raise StudyError(f"tdq_kit: no passing point for data {edge}")
        total, offset = best[edge]
        print(f"data {edge}: minimum tD-Q {total:.1f} ps at offset {offset:.0f} ps,"
              f" first failing offset {failure.get(edge, float('nan')):.0f} ps")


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
