"""Synthetic tD-Q sweeps in the form that tdq.sp writes, and the case files written from them (python3 sweeps.py)."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.2
RAMP = 31e-12
Q_RAMP = 40e-12
EDGE = 1.2e-9
START = 0.6e-9
END = 2.2e-9
CELLS = ("DLAT_C2MOS_X1", "sg13g2_dlhq_1", "DFF_TGMS_X1", "sg13g2_dfrbp_1")
LATCHES = ("DLAT_C2MOS_X1", "sg13g2_dlhq_1")
EDGES = ("rise", "fall")
NAMES = ["time", "v(vdd)", "v(gate)", "v(clk)", "v(d_rise)", "v(d_fall)"] + [
    f"v(q_{cell.lower()}_{edge})" for cell in CELLS for edge in EDGES]

OFFSETS = (400, 200, 150, 130, 110, 90, 70, 50, 30)

# Clock-to-Q in ps at each offset of OFFSETS, None where Q fails. The latches' values are the transparent
# D-to-Q delay less the offset until the gate closes on D.
CLOCK_TO_Q = {
    ("DLAT_C2MOS_X1", "rise"): (-236.3, -36.3, 12.0, 35.0, 77.0, None, None, None, None),
    ("DLAT_C2MOS_X1", "fall"): (-194.3, 5.6, 56.0, 83.0, 134.0, None, None, None, None),
    ("sg13g2_dlhq_1", "rise"): (-158.5, 41.4, 90.0, 108.0, None, None, None, None, None),
    ("sg13g2_dlhq_1", "fall"): (-189.7, 10.5, 60.4, 81.5, 103.3, 124.8, 144.0, 163.5, None),
    ("DFF_TGMS_X1", "rise"): (209.9, 210.0, 210.5, 211.6, 214.1, 220.6, 242.5, None, None),
    ("DFF_TGMS_X1", "fall"): (225.6, 225.7, 225.2, 224.6, 224.7, 226.9, 236.6, 271.8, None),
    ("sg13g2_dfrbp_1", "rise"): (225.4, 229.8, 253.9, 287.2, None, None, None, None, None),
    ("sg13g2_dfrbp_1", "fall"): (213.4, 214.6, 229.3, 285.8, None, None, None, None, None),
}


def interpolate(points, time):
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low if stop == start else low + (high - low) * (time - start) / (stop - start)
    return points[-1][1]


def ramp(at, low, high, width=RAMP):
    return [(START, low), (at - width / 2, low), (at + width / 2, high), (END, high)]


def point(offset_ps, clock_to_q, vdd=VDD):
    """{column: values} of one offset. clock_to_q maps (cell, edge) to ps or None."""
    offset = offset_ps * 1e-12
    shapes = {"v(vdd)": [(START, vdd), (END, vdd)], "v(gate)": ramp(EDGE, vdd, 0), "v(clk)": ramp(EDGE, 0, vdd),
              "v(d_rise)": ramp(EDGE - offset, 0, vdd), "v(d_fall)": ramp(EDGE - offset, vdd, 0)}
    for cell in CELLS:
        for edge in EDGES:
            old, new = (0, vdd) if edge == "rise" else (vdd, 0)
            delay = clock_to_q[(cell, edge)]
            name = f"v(q_{cell.lower()}_{edge})"
            if delay is None:
                shapes[name] = [(START, old), (END, old)]
            else:
                shapes[name] = ramp(EDGE + delay * 1e-12, old, new, Q_RAMP)
    times = sorted({round(time, 16) for shape in shapes.values() for time, _ in shape})
    return {"time": times} | {name: [interpolate(shapes[name], time) for time in times] for name in NAMES[1:]}


def sweep(table=None, offsets=OFFSETS, vdd=VDD):
    """[(offset in ps, waveforms)] for a table of clock-to-Q like CLOCK_TO_Q."""
    table = table or CLOCK_TO_Q
    return [(offset, point(offset, {key: values[index] for key, values in table.items()}, vdd))
            for index, offset in enumerate(offsets)]


def text(points, count=None):
    lines = []
    for offset, columns in points:
        names = list(columns)
        lines.append(f"point {offset:g}")
        lines.append(" " + " ".join(f"{name:<18}" for name in names))
        for row in zip(*columns.values()):
            lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    lines.append(f"end {len(points) if count is None else count}")
    return "\n".join(lines) + "\n"


def scaled(cell, edge, factor, table=None):
    """The table (CLOCK_TO_Q by default) with one copy's tD-Q multiplied by the factor at every offset that
    captures."""
    table = dict(table or CLOCK_TO_Q)
    table[(cell, edge)] = tuple(None if delay is None else (offset + delay) * factor - offset
                                for offset, delay in zip(OFFSETS, table[(cell, edge)]))
    return table


def cases():
    """{file name: text} of the committed case files."""
    nominal = text(sweep())
    rows = nominal.splitlines(keepends=True)
    return {
        "nominal.data": nominal,
        # DFF_TGMS_X1's rising data 20% slower than the kit's, or its falling data 30% slower
        "rise_worse.data": text(sweep(scaled("DFF_TGMS_X1", "rise", 1.2 * 403.9 / 310.6))),
        "fall_worse.data": text(sweep(scaled("DFF_TGMS_X1", "fall", 1.3 * 379.3 / 306.6))),
        "garbled_number.data": nominal.replace("1.2000000000e+00", "1.2O00000000e+00", 1),
        "short_row.data": "".join(rows[:5] + [" ".join(rows[5].split()[:4]) + "\n"] + rows[6:]),
        "truncated.data": "".join(rows[:len(rows) // 2]),
        "count_mismatch.data": text(sweep(), count=len(OFFSETS) + 1),
        "no_kit_latch.data": text([(offset, {name: values for name, values in columns.items() if "dlhq" not in name})
                                   for offset, columns in sweep()]),
        "empty.data": "",
    }


if __name__ == "__main__":
    for name, content in cases().items():
        (HERE / name).write_text(content)
