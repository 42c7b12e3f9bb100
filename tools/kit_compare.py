"""Prints the README's comparison of each characterised cell with its kit cell at tt: the delay from the data input,
or from the clock of a latch or flip-flop, at one table point and the worst leakage state, both read from the two
typical Liberty files."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.liberty_read import LibertyError, parse  # noqa: E402

# our cell, the input of the delay, output, the kit cell and its input of the delay
PAIRS = [("TINV_X1", "A", "Z", "sg13g2_einvn_2", "A"),
         ("MUX2_X1", "A0", "X", "sg13g2_mux2_1", "A0"),
         ("DLAT_C2MOS_X1", "GATE", "Q", "sg13g2_dlhq_1", "GATE"),
         ("DFF_TGMS_X1", "CLK", "Q", "sg13g2_dfrbp_1", "CLK"),
         ("EBUF_X8", "A", "Z", "sg13g2_ebufn_8", "A")]
SLEW_NS, LOAD_PF = 0.0966, 0.039


def interpolate(axis, values, x):
    """Linear interpolation on a rising axis; x must lie inside it."""
    if not axis[0] <= x <= axis[-1]:
        raise LibertyError(f"{x} lies outside the index {axis[0]} to {axis[-1]}")
    for k in range(len(axis) - 1):
        if axis[k] <= x <= axis[k + 1]:
            share = (x - axis[k]) / (axis[k + 1] - axis[k])
            return values[k] + share * (values[k + 1] - values[k])
    raise LibertyError(f"{x} falls in no interval of the index")


def at(table, slew, load):
    """A 7 x 7 table's value at (slew, load), linear in each index."""
    index_1 = [float(v) for v in table.complex["index_1"][0][0].split(",")]
    index_2 = [float(v) for v in table.complex["index_2"][0][0].split(",")]
    rows = table.values()
    column = [interpolate(index_2, row, load) for row in rows]
    return interpolate(index_1, column, slew)


def data_delay(cell, related, output):
    """Mean of cell_rise and cell_fall of the combinational arc from related, or of its rising_edge arc where
    related is a clock, in ns."""
    pin = cell.one("pin", output)
    kinds = ("combinational", "rising_edge")
    arcs = [t for t in pin.find("timing") if t.attributes["related_pin"].strip('"') == related
            and t.attributes.get("timing_type", "combinational") in kinds and "when" not in t.attributes]
    if len(arcs) != 1:
        raise LibertyError(f"{cell.args[0]}: {len(arcs)} combinational or rising_edge arcs from {related} to {output} "
                           f"without a when")
    return (at(arcs[0].one("cell_rise"), SLEW_NS, LOAD_PF) + at(arcs[0].one("cell_fall"), SLEW_NS, LOAD_PF)) / 2


def worst_leakage(cell):
    states = [float(g.attributes["value"]) for g in cell.find("leakage_power")]
    if not states:
        raise LibertyError(f"{cell.args[0]}: no leakage_power states")
    return max(states)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ours", default=str(ROOT / "lib" / "bosk_typ_1p20V_25C.lib"))
    parser.add_argument("--kit", default=os.path.expandvars(
        "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"))
    args = parser.parse_args(argv)
    try:
        ours, kit = parse(Path(args.ours).read_text()), parse(Path(args.kit).read_text())
        print(f"| cell | delay (ps) | worst leakage (pW) | kit cell | kit delay (ps) | kit worst leakage (pW) |")
        print("|---|---|---|---|---|---|")
        for name, related, output, kit_name, kit_related in PAIRS:
            a, b = ours.one("cell", name), kit.one("cell", kit_name)
            print(f"| {name} | {data_delay(a, related, output) * 1e3:.1f} | {worst_leakage(a):.0f} | {kit_name} | "
                  f"{data_delay(b, kit_related, output) * 1e3:.1f} | {worst_leakage(b):.0f} |")
    except (OSError, LibertyError, KeyError) as error:
        print(f"kit_compare.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
