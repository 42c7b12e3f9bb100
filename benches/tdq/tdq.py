"""tD-Q bench figures from the offset sweep that tdq.sp writes.

For each offset the deck writes the pin waveforms of our latch and flip-flop and of their kit cells, each with a
rising-data and a falling-data copy. We measure the offset and clock-to-Q of every copy, judge whether Q took the new
value, and apply the definitions of char/sweep.py for the minimum tD-Q, the failure region and the setup. Each data
edge is judged on its own, and a cell's share of its kit cell is the larger of the two edges' ratios.
"""

import argparse
import csv
import dataclasses
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import waveforms  # noqa: E402
from char import sweep  # noqa: E402
from waveforms import crossings, number  # noqa: E402

SWEEP = "tdq.data"
TABLE = "tdq.csv"
EDGES = ("rise", "fall")

# Share of vdd within which Q counts as holding a value
SETTLED = 0.1

# The offset measured on the waveforms must match the one that the deck names, in ps
OFFSET_TOLERANCE_PS = 0.05


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    clock: str
    clock_rises: bool


@dataclasses.dataclass(frozen=True)
class Pair:
    ours: Cell
    kit: Cell


PAIRS = (
    Pair(Cell("DLAT_C2MOS_X1", sweep.LATCH, "v(gate)", False), Cell("sg13g2_dlhq_1", sweep.LATCH, "v(gate)", False)),
    Pair(Cell("DFF_TGMS_X1", sweep.FLIP_FLOP, "v(clk)", True), Cell("sg13g2_dfrbp_1", sweep.FLIP_FLOP, "v(clk)", True)),
)


# The refusals of waveforms.py and of this script are one class, which main reports.
BenchError = waveforms.WaveformError


def q_column(cell, edge):
    return f"v(q_{cell.name.lower()}_{edge})"


def data_column(edge):
    return f"v(d_{edge})"


# reading the sweep

def read_block(path, lines, start, stop):
    """{column name: values} of the waveform lines between a point line and the next."""
    if start >= stop:
        raise BenchError(f"{path} line {lines[start - 1][0]}: the point holds no waveform")
    names = lines[start][1].lower().split()
    if not waveforms.is_header(names):
        raise BenchError(f"{path} line {lines[start][0]}: not a header of distinct names starting with time")
    rows = lines[start + 1:stop]
    waves = waveforms.read_rows(path, names, rows)
    if len(rows) < 3:
        raise BenchError(f"{path} line {lines[start][0]}: the point holds fewer than three samples")
    waveforms.check_times(path, rows, waves["time"])
    return waves


def read_sweep(path):
    """[(offset in ps that the deck names, waveforms)] in the order written. The file holds a line 'point OFFSET' and
    a wrdata block for each offset, and ends with 'end COUNT'."""
    path = Path(path)
    text = waveforms.read_text(path)
    lines = [(line_number, line) for line_number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise BenchError(f"{path} holds no sweep")
    starts = [index for index, (_, line) in enumerate(lines) if line.split()[0] in ("point", "end")]
    if not starts or starts[0] != 0:
        raise BenchError(f"{path} line {lines[0][0]}: the sweep does not begin with a point line")
    last_number, last = lines[-1]
    ending = last.split()
    if ending[0] != "end" or len(ending) != 2 or starts[-1] != len(lines) - 1:
        raise BenchError(f"{path} does not end with 'end COUNT'; the deck stopped before the sweep was written out")
    points = []
    for start, stop in zip(starts, starts[1:]):
        line_number, line = lines[start]
        words = line.split()
        if words[0] != "point" or len(words) != 2:
            raise BenchError(f"{path} line {line_number}: {line.strip()!r} is not 'point OFFSET'")
        offset = number(words[1], f"{path} line {line_number}")
        points.append((offset, read_block(path, lines, start + 1, stop)))
    count = number(ending[1], f"{path} line {last_number}")
    if count != len(points):
        raise BenchError(f"{path} holds {len(points)} points where the deck wrote {count:g}")
    if not points:
        raise BenchError(f"{path} holds no sweep")
    return points


# measures on one point

def column(waves, name):
    return waveforms.column(waves, name, "the sweep holds")


def value_at(times, values, time):
    return waveforms.value_at(times, values, time, "the waveform")


def clock_edge(waves, cell, vdd):
    """The 50% crossing of the last clock edge that the cell acts on."""
    found = crossings(waves["time"], column(waves, cell.clock), vdd / 2, cell.clock_rises)
    if not found:
        raise BenchError(f"{cell.clock} has no {'rising' if cell.clock_rises else 'falling'} edge")
    return found[-1]


def data_edge(waves, edge, vdd):
    """(start, 50% crossing) of the one data edge. It starts where D has left the old rail by a tenth of vdd."""
    times, data = waves["time"], column(waves, data_column(edge))
    rising = edge == "rise"
    starting = vdd * (SETTLED if rising else 1 - SETTLED)
    start = crossings(times, data, starting, rising) + crossings(times, data, starting, not rising)
    middle = crossings(times, data, vdd / 2, rising) + crossings(times, data, vdd / 2, not rising)
    if len(start) != 1 or len(middle) != 1 or crossings(times, data, vdd / 2, rising) != middle:
        raise BenchError(f"{data_column(edge)} does not make one {'rising' if rising else 'falling'} edge")
    return start[0], middle[0]


def measure(waves, cell, edge, vdd):
    """(offset, clock-to-Q or None) of one copy at one point, in seconds."""
    times, q = waves["time"], column(waves, q_column(cell, edge))
    clock = clock_edge(waves, cell, vdd)
    start, middle = data_edge(waves, edge, vdd)
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    where = f"{cell.name}, {edge} data, offset {(clock - middle) * 1e12:.1f} ps"
    if abs(value_at(times, q, start) - old) > SETTLED * vdd:
        raise BenchError(f"{where}: Q does not hold the old value when the D edge starts")
    if cell.kind == sweep.FLIP_FLOP and middle < clock and abs(value_at(times, q, clock) - old) > SETTLED * vdd:
        raise BenchError(f"{where}: Q leaves the old value before the clock edge")
    if abs(q[-1] - new) > SETTLED * vdd:
        return clock - middle, None
    arrival = crossings(times, q, vdd / 2, edge == "rise")[-1]
    return clock - middle, arrival - clock


def sweep_points(points):
    """{(cell name, edge): [sweep.Point]} over every point of the sweep."""
    found = {}
    for named, waves in points:
        vdd = waveforms.supply(column(waves, "v(vdd)"))
        for pair in PAIRS:
            for cell in (pair.ours, pair.kit):
                for edge in EDGES:
                    offset, clock_to_q = measure(waves, cell, edge, vdd)
                    if abs(offset * 1e12 - named) > OFFSET_TOLERANCE_PS:
                        raise BenchError(f"{cell.name}, {edge} data: the point named {named:g} ps has an offset of "
                                         f"{offset * 1e12:.3f} ps")
                    found.setdefault((cell.name, edge), []).append(sweep.Point(offset, clock_to_q))
    return found


# figures

@dataclasses.dataclass(frozen=True)
class Curve:
    minimum: float
    minimum_offset: float
    failure: tuple


def judge(name, edge, points):
    """The minimum tD-Q and the failure region of one copy. The sweep must start where Q captures and reach a
    failure, with every captured offset longer than every failed one."""
    where = f"{name}, {edge} data"
    try:
        ordered = sweep.longest_first(points)
        minimum_offset, minimum = sweep.tdq_minimum(points)
        failure = sweep.failure_region(points)
    except sweep.SweepError as error:
        raise BenchError(f"{where}: {error}") from None
    if not ordered[0].captured:
        raise BenchError(f"{where}: Q fails at the longest offset, {ordered[0].offset * 1e12:.1f} ps")
    if failure is None:
        raise BenchError(f"{where}: Q captures down to the shortest offset, {ordered[-1].offset * 1e12:.1f} ps, so "
                         "the sweep does not reach the failure region")
    captured = [point.offset for point in ordered if point.captured]
    if min(captured) < failure[1]:
        raise BenchError(f"{where}: Q captures at {min(captured) * 1e12:.1f} ps, shorter than its failure at "
                         f"{failure[1] * 1e12:.1f} ps")
    if minimum <= 0:
        raise BenchError(f"{where}: the minimum tD-Q is {minimum * 1e12:.2f} ps, not positive")
    return Curve(minimum, minimum_offset, failure)


def figures(points):
    """({figure name: value}, {(cell name, edge): [sweep.Point]}), with times in ps."""
    curves = sweep_points(points)
    found = {}
    for pair in PAIRS:
        ours = {edge: judge(pair.ours.name, edge, curves[(pair.ours.name, edge)]) for edge in EDGES}
        kit = {edge: judge(pair.kit.name, edge, curves[(pair.kit.name, edge)]) for edge in EDGES}
        setups = {}
        for edge in EDGES:
            try:
                setups[edge] = sweep.setup(curves[(pair.ours.name, edge)], pair.ours.kind)
            except sweep.SweepError as error:
                raise BenchError(f"{pair.ours.name}, {edge} data: {error}") from None
        name = pair.ours.name
        for edge in EDGES:
            found[f"{name}_{edge}_ps"] = ours[edge].minimum * 1e12
        for edge in EDGES:
            found[f"{name}_kit_{edge}_ps"] = kit[edge].minimum * 1e12
        found[f"{name}_pct"] = 100 * max(ours[edge].minimum / kit[edge].minimum for edge in EDGES)
        for edge in EDGES:
            found[f"{name}_setup_{edge}_ps"] = setups[edge] * 1e12
        for edge in EDGES:
            found[f"{name}_fail_{edge}_ps"] = ours[edge].failure[1] * 1e12
        for edge in EDGES:
            found[f"{name}_kit_fail_{edge}_ps"] = kit[edge].failure[1] * 1e12
    return found, curves


def report(found):
    """The lines that signoff reads. The share of the kit cell is rounded up, the other figures to 0.01 ps."""
    lines = []
    for name, value in found.items():
        shown = waveforms.rounded_up(value, 2) if name.endswith("_pct") else round(value, 2)
        lines.append(f"{name} = {shown + 0.0:.2f}")
    return lines


def write_table(path, curves):
    """The sweep of every copy as CSV, longest offset first, for the datasheet's tD-Q plot."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["cell", "data_edge", "offset_ps", "clock_to_q_ps", "captured"])
        for pair in PAIRS:
            for cell in (pair.ours, pair.kit):
                for edge in EDGES:
                    for point in sweep.longest_first(curves[(cell.name, edge)]):
                        clock_to_q = f"{point.clock_to_q * 1e12:.3f}" if point.captured else ""
                        writer.writerow([cell.name, edge, f"{point.offset * 1e12:.3f}", clock_to_q, int(point.captured)])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the tD-Q bench figures from its sweep file.")
    parser.add_argument("sweep", nargs="?", help=f"default: $SIGNOFF_DIR/{SWEEP}")
    args = parser.parse_args(argv)
    try:
        path = waveforms.input_path(args.sweep, SWEEP, "sweep")
        table = path.with_name(TABLE) if os.environ.get("SIGNOFF_CORNER") == "tt" else None
        if table and table.exists():
            table.unlink()
        found, curves = figures(read_sweep(path))
        lines = report(found)
        if table:
            write_table(table, curves)
    except BenchError as error:
        print(f"tdq bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
