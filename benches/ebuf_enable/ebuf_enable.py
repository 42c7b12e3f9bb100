"""EBUF_X8 enable bench figures from the values that ebuf_enable.sp writes.

The deck measures each delay from 50% of the input to 50% of Z, in seconds, and the level of Z where each
input edge starts. We check that every Z started at the rail that it leaves, print each delay in ps, and
print the lag of EN to Z behind A to Z for each Z edge and load. EBUF_X8 fails wherever a lag is above
zero. The kit cell's figures are printed and not judged.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import waveforms  # noqa: E402

VALUES = "ebuf_enable.data"
LOADS = ("1f", "200f")
EDGES = ("rise", "fall")
# Data and enable paths of each cell
PATHS = {"ours": ("a_to_z", "en_to_z"), "kit": ("kit_a_to_z", "kit_te_b_to_z")}

# Share of vdd within which Z must start at the rail that it leaves
SETTLED = 0.1

LINE = re.compile(r"(\w+) = (\S+)")


# The refusals of waveforms.py and of this script are one class, which main reports.
BenchError = waveforms.WaveformError


def case_names():
    return [f"{path}_{edge}_{load}" for paths in PATHS.values() for load in LOADS for path in paths for edge in EDGES]


def read_values(path):
    """{name: value} of the lines 'name = number' that the deck prints, each name once."""
    path = Path(path)
    lines = waveforms.read_text(path).splitlines()
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"{path} line {number}: {line.strip()!r} is not 'name = number'")
        name, value = match[1], waveforms.number(match[2], f"{path} line {number}")
        if name in values:
            raise BenchError(f"{path} line {number}: {name} is given twice")
        values[name] = value
    # ngspice's print writes nothing at all when one of the vectors that it is given is missing.
    if not values:
        raise BenchError(f"{path} holds no values; a measure of the deck may have failed")
    return values


def wanted_names():
    return ["supply"] + [name + suffix for name in case_names() for suffix in ("", "_start")]


def check_names(values):
    missing = [name for name in wanted_names() if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}; a measure of the deck failed or was left out")
    unknown = [name for name in values if name not in wanted_names()]
    if unknown:
        raise BenchError(f"unknown values {', '.join(unknown)}")


def delay(values, case, vdd):
    """The delay in ps, after checking that Z started at the rail that it leaves."""
    seconds, start = values[case], values[case + "_start"]
    rail = 0.0 if case.split("_")[-2] == "rise" else vdd
    if abs(start - rail) > SETTLED * vdd:
        raise BenchError(f"{case}: Z starts at {start:.4g} V, not within {SETTLED:.0%} of vdd of {rail:g} V")
    if seconds <= 0:
        raise BenchError(f"{case}: Z crosses 50% of vdd {-seconds * 1e12:.2f} ps before the input does")
    return seconds * 1e12


def figures(values):
    """({figure name: ps}, [(edge, load, EN to Z, A to Z)] where EN to Z of EBUF_X8 is slower)."""
    check_names(values)
    vdd = values["supply"]
    if vdd <= 0:
        raise BenchError(f"the supply is {vdd:g} V")
    found = {f"{case}_ps": delay(values, case, vdd) for case in case_names()}
    data, enable = PATHS["ours"]
    slower = []
    for load in LOADS:
        for edge in EDGES:
            through_data, through_enable = found[f"{data}_{edge}_{load}_ps"], found[f"{enable}_{edge}_{load}_ps"]
            found[f"en_lag_{edge}_{load}_ps"] = through_enable - through_data
            if through_enable > through_data:
                slower.append((edge, load, through_enable, through_data))
    found["en_lag_ps"] = max(found[f"en_lag_{edge}_{load}_ps"] for load in LOADS for edge in EDGES)
    return found, slower


def report(found):
    """The lines that signoff reads. A lag is rounded up, so that one above zero never prints as zero."""
    return [f"{name} = {waveforms.rounded_up(value, 2) if 'lag' in name else value:.2f}" for name, value in found.items()]


def verdict(slower):
    cases = [f"Z {'rising' if edge == 'rise' else 'falling'} at {load[:-1]} fF (EN to Z {enable:.2f} ps, A to Z {data:.2f} ps)"
             for edge, load, enable, data in slower]
    return "EBUF_X8 EN to Z is slower than A to Z: " + "; ".join(cases)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the EBUF_X8 enable bench figures, and fail where EN to Z is slower than A to Z.")
    parser.add_argument("values", nargs="?", help=f"default: $SIGNOFF_DIR/{VALUES}")
    args = parser.parse_args(argv)
    try:
        path = waveforms.input_path(args.values, VALUES, "value")
        found, slower = figures(read_values(path))
    except BenchError as error:
        print(f"ebuf_enable bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(found)), flush=True)
    if slower:
        print(verdict(slower), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
