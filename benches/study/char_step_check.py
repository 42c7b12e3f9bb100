"""Runs char at tt for some cells at two largest time steps and prints how far every table entry moves between
them: python3 benches/study/char_step_check.py 5e-12 2.5e-12 TINV_X1 MUX2_X1"""

import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from char import decks  # noqa: E402
from char import __main__ as char_main  # noqa: E402
from char.liberty_read import parse  # noqa: E402

# Entries below these sizes are compared by their difference alone
FLOOR = {"cell": 10e-3, "transition": 10e-3, "power": 1e-4, "constraint": 10e-3}


def run(step, cells, folder):
    decks.LARGEST_STEP_S = step
    out = folder / f"step_{step:g}.lib"
    start = time.perf_counter()
    if char_main.main(["--corner", "tt", "--out", str(out), "--work", str(folder / f"work_{step:g}"), "--jobs", "2",
                       "--cells", *cells]) != 0:
        sys.exit(f"char failed at a largest step of {step:g} s")
    return parse(out.read_text()), time.perf_counter() - start


def kind_of(group):
    for key in FLOOR:
        if key in group.kind:
            return key
    return None


def compare(a, b, worst, path=""):
    kind = kind_of(a)
    if kind and "values" in a.complex:
        for row_a, row_b in zip(a.values(), b.values()):
            for x, y in zip(row_a, row_b):
                difference = abs(x - y)
                relative = difference / max(abs(x), abs(y)) if max(abs(x), abs(y)) >= FLOOR[kind] else 0.0
                old = worst.get(kind, (0.0, 0.0, ""))
                worst[kind] = (max(old[0], relative), max(old[1], difference), old[2] if old[0] >= relative else f"{path}/{a.kind}")
    for x, y in zip(a.groups, b.groups):
        compare(x, y, worst, f"{path}/{x.kind}({','.join(x.args)})")


def main():
    coarse, fine, cells = float(sys.argv[1]), float(sys.argv[2]), sys.argv[3:]
    with tempfile.TemporaryDirectory() as folder:
        a, seconds_a = run(coarse, cells, Path(folder))
        b, seconds_b = run(fine, cells, Path(folder))
    worst = {}
    compare(a, b, worst)
    print(f"largest step {coarse:g} s: {seconds_a:.1f} s; {fine:g} s: {seconds_b:.1f} s")
    for kind, (relative, difference, where) in sorted(worst.items()):
        print(f"{kind}: largest move {relative * 100:.3f}% above the floor, {difference:.4g} in all, at {where}")


if __name__ == "__main__":
    main()
