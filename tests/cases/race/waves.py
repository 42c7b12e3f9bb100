"""Synthetic race bench waveforms, and the case files written from them (python3 waves.py)."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.2
RAMP = 4.18e-9
END = 40e-9
STEP = 200e-12
GROUPS = ("ours", "kit")
NAMES = ["time", "v(vdd)", "v(clk)", "v(d_old0)", "v(d_old1)"] + [
    f"v({stage}_{group}{old})" for group in GROUPS for old in (0, 1) for stage in ("q1", "q2")]

# Excursions of the second Q in % of vdd, as (group, old value, edge): percent
BUMPS = {("ours", 0, "rise"): 0.012, ("ours", 0, "fall"): 0.007, ("ours", 1, "rise"): 0.016, ("ours", 1, "fall"): 0.015,
         ("kit", 0, "rise"): 0.005, ("kit", 0, "fall"): 0.006, ("kit", 1, "rise"): 0.005, ("kit", 1, "fall"): 0.010}
BUMP_AT = {"rise": 13.5e-9, "fall": 27.2e-9}
BUMP_WIDTH = 0.3e-9

LAUNCH_AT = 13.2e-9
LAUNCH_TIME = 0.2e-9


def interpolate(points, time):
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low if stop == start else low + (high - low) * (time - start) / (stop - start)
    return points[-1][1]


def clock(vdd, rise, fall):
    return [(0, 0), (1e-9, 0), (1.05e-9, vdd), (3e-9, vdd), (3.05e-9, 0), (5e-9, 0), (5.05e-9, vdd), (7e-9, vdd),
            (7.05e-9, 0), (11e-9, 0), (11e-9 + rise, vdd), (25e-9, vdd), (25e-9 + fall, 0), (END, 0)]


def waves(vdd=VDD, rise=RAMP, fall=RAMP, bumps=None, launch=True, launch_at=LAUNCH_AT, signs=None):
    """{column: values} of a clean run. signs gives +1 (towards the new value) or -1 (past the rail) per bump."""
    bumps = BUMPS | (bumps or {})
    signs = signs or {}
    shapes = {"v(vdd)": [(0, vdd), (END, vdd)], "v(clk)": clock(vdd, rise, fall)}
    for old in (0, 1):
        level, new = vdd * old, vdd * (1 - old)
        after = new if launch else level
        shapes[f"v(d_old{old})"] = [(0, level), (9e-9, level), (9.05e-9, after), (END, after)]
        for group in GROUPS:
            shapes[f"v(q1_{group}{old})"] = [(0, level), (launch_at, level), (launch_at + LAUNCH_TIME, after), (END, after)]
            second = [(0, level)]
            for edge in ("rise", "fall"):
                height = vdd * bumps[(group, old, edge)] / 100 * signs.get((group, old, edge), 1)
                centre = BUMP_AT[edge]
                second += [(centre - BUMP_WIDTH, level), (centre, level + height * (1 - 2 * old)), (centre + BUMP_WIDTH, level)]
            shapes[f"v(q2_{group}{old})"] = second + [(END, level)]
    times = {index * STEP for index in range(round(END / STEP) + 1)}
    times |= {time for points in shapes.values() for time, _ in points}
    times = sorted({round(time, 16) for time in times})
    return {"time": times} | {name: [interpolate(shapes[name], time) for time in times] for name in NAMES[1:]}


def text(columns):
    names = list(columns)
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + "".join(f"{value: .10e}  " for value in row))
    return "\n".join(lines) + "\n"


def write_cases():
    nominal = text(waves())
    (HERE / "nominal.data").write_text(nominal)
    (HERE / "no_launch.data").write_text(text(waves(launch=False)))

    lines = nominal.splitlines(keepends=True)
    words = lines[100].split()
    words[2] = words[2].replace("0", "O", 1)
    garbled = lines[:100] + [" " + "  ".join(words) + "\n"] + lines[101:]
    (HERE / "garbled_number.data").write_text("".join(garbled))
    (HERE / "time_backwards.data").write_text("".join(lines[:150] + [lines[151], lines[150]] + lines[152:]))
    (HERE / "short_row.data").write_text("".join(lines[:-1]) + lines[-1][:60] + "\n")
    (HERE / "header_only.data").write_text(lines[0])
    (HERE / "empty.data").write_text("")

    without = waves()
    del without["v(q2_kit1)"]
    (HERE / "missing_column.data").write_text(text(without))


if __name__ == "__main__":
    write_cases()
