"""Sweep of DFF_TGMS_X1's clock-bar inverter for the tgms_clock_bar_shrunk fault. Each size is drawn in its own
copy of the checkout, extracted and run through the race bench by `signoff sim` at tt and ss, and the race_tgms
row is printed for each corner.

    python3 benches/race/clock_bar_sweep.py 0.3,1.0,1 0.3,2.0,4     (W um, L um, stack)"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELL = "DFF_TGMS_X1"
CORNERS = ("tt", "ss")
RECIPE_LINE = 'out = primitives.inv("cb", "CLK", "CLKB", clock)'
ROW = re.compile(r"^row race_tgms, (met|missed): ([0-9.]+) % of vdd", re.M)
REFUSED = re.compile(r"race bench failed: ([^;\n]*)")


class SweepError(Exception):
    pass


def size(text):
    parts = text.split(",")
    if len(parts) != 3:
        raise SweepError(f"size {text!r} is not W,L,STACK")
    try:
        width, length, stack = float(parts[0]), float(parts[1]), int(parts[2])
    except ValueError:
        raise SweepError(f"size {text!r} is not W,L,STACK") from None
    return width, length, stack


def verdict(output):
    """The race_tgms row of one `signoff sim` run: ("met" or "missed", percent), or ("refused", reason)."""
    rows = ROW.findall(output)
    if len(rows) > 1:
        raise SweepError("the run printed more than one race_tgms row")
    if rows:
        return rows[0][0], float(rows[0][1])
    refused = REFUSED.search(output)
    if refused:
        return "refused", refused.group(1).strip()
    raise SweepError("the run printed neither a race_tgms row nor a reason from the race bench")


def copy_checkout(target):
    shutil.rmtree(target, ignore_errors=True)
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    shutil.copytree(ROOT / "build" / "core", target / "build" / "core")


def run(case, work):
    width, length, stack = case
    folder = work / f"w{width}_l{length}_k{stack}"
    copy_checkout(folder)
    recipe = folder / "cells" / CELL / f"{CELL}.py"
    text = recipe.read_text()
    if RECIPE_LINE not in text:
        raise SweepError(f"{recipe} has no line {RECIPE_LINE!r}")
    shrunk = f'primitives.Sizes(wn="{width}u", wp="{width}u", l="{length}u", stack="{stack}")'
    recipe.write_text(text.replace(RECIPE_LINE, RECIPE_LINE.replace("clock)", shrunk + ")")))
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout:{folder}/pcells")
    subprocess.run(["make", "cells"], cwd=folder, env=environment, capture_output=True, text=True, check=True)
    results = []
    for corner in CORNERS:
        done = subprocess.run(["signoff", "sim", "signoff/bosk.toml", "race", "--corner", corner], cwd=folder,
                              env=environment, capture_output=True, text=True)
        results.append((corner, verdict(done.stdout + done.stderr)))
    return case, results


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sizes", nargs="+", help="W,L,STACK in um")
    parser.add_argument("--work", default=str(ROOT / "build" / "clock_bar_sweep"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("clock_bar_sweep: PDK_ROOT is not set")
    try:
        cases = [size(text) for text in args.sizes]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for (width, length, stack), results in pool.map(lambda c: run(c, Path(args.work)), cases):
                line = "; ".join(f"{corner}: {kind} {value}" for corner, (kind, value) in results)
                print(f"W {width} um, L {length} um, stack {stack}: {line}", flush=True)
    except (SweepError, subprocess.CalledProcessError) as error:
        print(f"clock_bar_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
