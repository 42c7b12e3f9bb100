"""Race bench figures from the waveforms that race.sp writes.

Each pair of flip-flops holds an old value, the first takes the new value on the
slow rising clock edge, and the second must keep the old value through the
whole slow period. We find the slow edges on the clock pin, check that each
pair was loaded and that its first flip-flop launched the new value before the
falling edge, and take the largest excursion of the second Q from the old value
in the window of each edge.
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import waveforms  # noqa: E402
from waveforms import column, crossings, value_at  # noqa: E402

WAVES = "race.data"
GROUPS = {"ours": "", "kit": "kit_"}
OLD_VALUES = (0, 1)

# Share of vdd within which a node counts as holding a logic value
SETTLED = 0.1


# The refusals of waveforms.py and of this script are one class, which main reports.
RaceError = waveforms.WaveformError


@dataclasses.dataclass
class Edges:
    rise_20: float
    rise_80: float
    fall_80: float
    fall_20: float

    # The foot of a linear ramp lies a third of its 20% to 80% time before the 20% point.
    @property
    def rise_start(self):
        return self.rise_20 - (self.rise_80 - self.rise_20) / 3

    @property
    def fall_start(self):
        return self.fall_80 - (self.fall_20 - self.fall_80) / 3

    @property
    def transition(self):
        return min(self.rise_80 - self.rise_20, self.fall_20 - self.fall_80)


@dataclasses.dataclass
class PairResult:
    launch: float
    rise_pct: float
    fall_pct: float


def read_waves(path):
    """{column name: values} of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = [(number, line) for number, line in enumerate(waveforms.read_text(path).splitlines(), start=1)
             if line.strip()]
    if len(lines) < 3:
        raise RaceError(f"{path} holds no waveform")
    names = lines[0][1].split()
    if not waveforms.is_header(names):
        raise RaceError(f"{path}: the first line is not a header of distinct names starting with time")
    rows = lines[1:]
    waves = waveforms.read_rows(path, names, rows)
    waveforms.check_times(path, rows, waves["time"])
    return waves


def clock_edges(waves, vdd):
    """The last rising and the last falling edge of the clock, at 20% and 80% of vdd."""
    times, clock = waves["time"], column(waves, "v(clk)")
    low, high = 0.2 * vdd, 0.8 * vdd
    rise_80 = crossings(times, clock, high, True)
    fall_20 = crossings(times, clock, low, False)
    if not rise_80 or not fall_20:
        raise RaceError("the clock has no full rising and falling edge")
    rise_20 = [time for time in crossings(times, clock, low, True) if time < rise_80[-1]]
    fall_80 = [time for time in crossings(times, clock, high, False) if time < fall_20[-1]]
    if not rise_20 or not fall_80:
        raise RaceError("the clock has no full rising and falling edge")
    edges = Edges(rise_20[-1], rise_80[-1], fall_80[-1], fall_20[-1])
    if not edges.rise_80 < edges.fall_80:
        raise RaceError("the slow falling clock edge does not follow the slow rising edge")
    if clock[-1] > low:
        raise RaceError("the clock does not end low")
    tail = times[-1] - edges.fall_20
    if tail < edges.fall_20 - edges.fall_80:
        raise RaceError(f"the run ends {tail * 1e9:.3f} ns after the falling clock edge, shorter than the edge itself")
    return edges


def launch_time(waves, group, old, edges, vdd):
    """Seconds from the foot of the rising ramp until the first Q holds the new value.

    The first Q must hold the new value from then until the falling edge
    starts, or the pair launched nothing and its second Q proves nothing.
    """
    times, first = waves["time"], column(waves, f"v(q1_{group}{old})")
    new = vdd * (1 - old)
    where = f"{group} pair with old value {old}"
    if abs(value_at(times, first, edges.fall_start) - new) > SETTLED * vdd:
        raise RaceError(f"{where}: the first Q does not reach the new value before the falling clock edge")
    outside = [index for index, time in enumerate(times)
               if edges.rise_start <= time <= edges.fall_start and abs(first[index] - new) > SETTLED * vdd]
    if not outside:
        raise RaceError(f"{where}: the first Q holds the new value through the whole slow period")
    index = outside[-1]
    level = new + math.copysign(SETTLED * vdd, first[index] - new)
    share = (level - first[index]) / (first[index + 1] - first[index])
    return times[index] + share * (times[index + 1] - times[index]) - edges.rise_start


def excursion(waves, name, old_level, start, stop):
    times, values = waves["time"], column(waves, name)
    seen = [value_at(times, values, start), value_at(times, values, stop)]
    seen += [value for time, value in zip(times, values) if start < time < stop]
    return max(abs(value - old_level) for value in seen)


def check_loaded(waves, group, old, edges, vdd):
    times = waves["time"]
    level = vdd * old
    where = f"{group} pair with old value {old}"
    if abs(value_at(times, column(waves, f"v(d_old{old})"), edges.rise_start) - (vdd - level)) > SETTLED * vdd:
        raise RaceError(f"{where}: D of the first flip-flop does not hold the new value when the rising clock edge starts")
    for stage in ("q1", "q2"):
        if abs(value_at(times, column(waves, f"v({stage}_{group}{old})"), edges.rise_start) - level) > SETTLED * vdd:
            raise RaceError(f"{where}: {stage} does not hold the old value when the rising clock edge starts")


def pair_result(waves, group, old, edges, vdd):
    check_loaded(waves, group, old, edges, vdd)
    launch = launch_time(waves, group, old, edges, vdd)
    second, level, end = f"v(q2_{group}{old})", vdd * old, waves["time"][-1]
    rise = excursion(waves, second, level, edges.rise_start, edges.fall_start)
    fall = excursion(waves, second, level, edges.fall_start, end)
    return PairResult(launch, 100 * rise / vdd, 100 * fall / vdd)


def figures(waves):
    """{figure name: value}, with times in ns and excursions in % of vdd."""
    vdd = waveforms.supply(column(waves, "v(vdd)"))
    edges = clock_edges(waves, vdd)
    found = {"clock_transition_ns": edges.transition * 1e9}
    for group, prefix in GROUPS.items():
        results = [pair_result(waves, group, old, edges, vdd) for old in OLD_VALUES]
        rise = max(result.rise_pct for result in results)
        fall = max(result.fall_pct for result in results)
        found[f"{prefix}q_error_pct"] = max(rise, fall)
        found[f"{prefix}q_error_rise_pct"] = rise
        found[f"{prefix}q_error_fall_pct"] = fall
        found[f"{prefix}launch_ns"] = max(result.launch for result in results) * 1e9
    return found


def rounded_down(value, places=4):
    return math.floor(value * 10**places + 1e-6) / 10**places


def report(found):
    """The lines that signoff reads. A figure bounded from above is rounded up, the clock transition down."""
    lines = []
    for name, value in found.items():
        shown = rounded_down(value) if name == "clock_transition_ns" else waveforms.rounded_up(value, 4)
        lines.append(f"{name} = {shown:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the race bench figures from its waveform file.")
    parser.add_argument("waves", nargs="?", help=f"default: $SIGNOFF_DIR/{WAVES}")
    args = parser.parse_args(argv)
    try:
        path = waveforms.input_path(args.waves, WAVES, "waveform")
        lines = report(figures(read_waves(path)))
    except RaceError as error:
        print(f"race bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
