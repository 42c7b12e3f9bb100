"""Writes the library's Verilog: each cell's hand-written model from cells/, with a specify block of one path delay
for each arc of the typical Liberty at the point named below, and one $setuphold for each constrained data pin and
clock edge. A cell that the Liberty does not hold is copied without one."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.liberty_read import LibertyError, parse  # noqa: E402

# The table point of every path delay: the second input transition and the second load of the kit's index
SLEW_INDEX, LOAD_INDEX = 1, 1

EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
CONSTRAINTS = {"setup_rising": ("setup", "posedge"), "setup_falling": ("setup", "negedge"),
               "hold_rising": ("hold", "posedge"), "hold_falling": ("hold", "negedge")}


def point(group, table):
    return group.one(table).values()[SLEW_INDEX][LOAD_INDEX]


def first_point(group, table):
    return group.one(table).values()[0][0]


def condition(when):
    return when.replace("!", "~").replace("&", " & ").replace("|", " | ")


def stored(cell, output):
    """The data pin of the cell's flip-flop or latch, and + or - as the output follows it or its inverse."""
    storage = cell.find("ff") + cell.find("latch")
    if len(storage) != 1:
        raise LibertyError(f"{cell.args[0]}: {len(storage)} ff or latch groups, where an edge arc needs one")
    group = storage[0]
    data = group.attributes.get("next_state" if group.kind == "ff" else "data_in", "").strip('"')
    function = cell.one("pin", output).attributes.get("function", "").strip('"')
    if not re.fullmatch(r"!?\w+", data) or function not in group.args[:2]:
        raise LibertyError(f"{cell.args[0]}: {output} = {function or 'nothing'} is not a stored value of data "
                           f"{data or 'nothing'}")
    inverted = (data.startswith("!")) != (function == group.args[1])
    return data.lstrip("!"), "-" if inverted else "+"


def delays(cell):
    """Path delay lines of one Liberty cell."""
    lines = []
    for pin in cell.find("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        output = pin.args[0]
        timings = pin.find("timing")
        tri = {}
        for timing in timings:
            related = timing.attributes["related_pin"].strip('"')
            kind = timing.attributes.get("timing_type", "combinational")
            when = timing.attributes.get("when", "").strip('"')
            try:
                rise, fall = point(timing, "cell_rise"), point(timing, "cell_fall")
            except LibertyError as error:
                raise LibertyError(f"{related} to {output} ({kind}): {error}") from None
            prefix = f"if ({condition(when)}) " if when else ""
            if kind == "combinational":
                lines.append(f"    {prefix}({related} => {output}) = ({rise:.3f}, {fall:.3f});")
            elif kind in EDGES:
                data, sign = stored(cell, output)
                lines.append(f"    {prefix}({EDGES[kind]} {related} => ({output} {sign}: {data})) = ({rise:.3f}, {fall:.3f});")
            elif kind in ("three_state_enable", "three_state_disable"):
                tri.setdefault(related, {})[kind] = (rise, fall)
            else:
                raise LibertyError(f"{cell.args[0]}: timing_type {kind} is not written")
        for related, kinds in tri.items():
            if set(kinds) != {"three_state_enable", "three_state_disable"}:
                raise LibertyError(f"{cell.args[0]}: {related} to {output} lacks an enable or a disable arc")
            z1, z0 = kinds["three_state_enable"]
            zero_z, one_z = kinds["three_state_disable"]
            # the order of Verilog's six delays: 01, 10, 0z, z1, 1z, z0
            lines.append(f"    ({related} => {output}) = ({z1:.3f}, {z0:.3f}, {zero_z:.3f}, {z1:.3f}, {one_z:.3f}, {z0:.3f});")
    return lines


def checks(cell):
    """$setuphold lines of one Liberty cell, each limit the larger of the rise and fall constraint at the first point."""
    limits = {}
    for pin in cell.find("pin"):
        if pin.attributes.get("direction") != "input":
            continue
        data = pin.args[0]
        for timing in pin.find("timing"):
            related = timing.attributes["related_pin"].strip('"')
            kind = timing.attributes.get("timing_type", "combinational")
            if kind not in CONSTRAINTS:
                raise LibertyError(f"{cell.args[0]}: timing_type {kind} is not written")
            if "when" in timing.attributes:
                raise LibertyError(f"{cell.args[0]}: the {kind} of {data} to {related} has a condition, which is not written")
            check, edge = CONSTRAINTS[kind]
            try:
                value = max(first_point(timing, "rise_constraint"), first_point(timing, "fall_constraint"))
            except (LibertyError, IndexError) as error:
                raise LibertyError(f"{cell.args[0]}: {kind} of {data} to {related}: {error}") from None
            found = limits.setdefault((edge, related, data), {})
            if check in found:
                raise LibertyError(f"{cell.args[0]}: {data} holds two {kind} arcs to {related}")
            found[check] = value

    lines = []
    for (edge, related, data), found in limits.items():
        if set(found) != {"setup", "hold"}:
            lacking = "hold" if "setup" in found else "setup"
            raise LibertyError(f"{cell.args[0]}: {data} to {edge} {related} has no {lacking}")
        setup, hold = (round(found[check] * 1000) for check in ("setup", "hold"))
        written = f"{setup / 1000:.3f}, {hold / 1000:.3f}"
        # A simulator takes a negative limit only when setup plus hold is positive, so a window of zero or less fails here.
        if setup + hold <= 0:
            raise LibertyError(f"{cell.args[0]}: {data} to {edge} {related} has setup and hold {written} ns, "
                               "a window of zero or less")
        lines.append(f"    $setuphold({edge} {related}, {data}, {written});")
    return lines


def with_specify(model, name, lines, limits=()):
    """The model with a specify block put in before its endmodule."""
    if model.count("endmodule") != 1:
        raise LibertyError(f"{name}: the model does not hold exactly one endmodule")
    block = ["  specify",
             f"    // path delays in ns at input transition index {SLEW_INDEX + 1} and load index {LOAD_INDEX + 1} of the typical Liberty"]
    block += lines
    if limits:
        block += ["    // setup and hold in ns at the first point of the constraint tables, the larger of rise and fall"]
        block += limits
    block += ["  endspecify"]
    return model.replace("endmodule", "\n".join(block) + "\nendmodule")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        library = parse(Path(args.liberty).read_text())
        held = {cell.args[0]: cell for cell in library.find("cell")}
        parts = [f"// Generated by tools/write_verilog.py from cells/*/*.v and {Path(args.liberty).name}; do not edit\n"]
        for name in args.cells:
            model = (ROOT / "cells" / name / f"{name}.v").read_text()
            if re.search(r"^\s*specify\b", model, re.M):
                raise LibertyError(f"{name}: the hand-written model already holds a specify block")
            if name not in held:
                parts.append(model)
                continue
            try:
                lines, limits = delays(held[name]), checks(held[name])
            except (LibertyError, IndexError) as error:
                message = str(error)
                raise LibertyError(message if message.startswith(f"{name}: ") else f"{name}: {message}") from None
            parts.append(with_specify(model, name, lines, limits))
    except (OSError, LibertyError, KeyError, IndexError) as error:
        print(f"write_verilog.py: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
