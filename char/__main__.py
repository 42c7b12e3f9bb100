"""Characterise the cells at one corner of the specification and write their Liberty:
python3 -m char --corner tt --out build/lib/bosk_typ_1p20V_25C.lib"""

import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

from . import cells, decks, liberty, sequential, tables
from .run import CharError, run_all


def corner_of(limits, name):
    found = [c for c in tomllib.loads(Path(limits).read_text()).get("corner", []) if c.get("name") == name]
    if len(found) != 1:
        raise CharError(f"{limits} holds {len(found)} corners named {name!r}")
    c = found[0]
    return decks.Corner(name, c["process"], float(c["vdd"]), float(c["temp"]))


def area_of(lef_text, cell):
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef_text, re.M | re.S)
    if not match:
        raise CharError(f"{cell}: the LEF gives no SIZE")
    return float(match.group(1)) * float(match.group(2))


def jobs_of(cell, corner, netlist):
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise CharError(f"{cell.name}: no extracted netlist {netlist}; run signoff extract first")
    ports = decks.ports_of(text, cell.name)
    if isinstance(cell, cells.Sequential):
        return sequential.jobs(cell, corner, Path(netlist).resolve(), ports)
    builders = {"combinational": tables.combinational, "enable": tables.enable, "disable": tables.disable}
    jobs = [builders[arc.kind](cell, corner, Path(netlist).resolve(), ports, arc, k) for k, arc in enumerate(cell.arcs)]
    jobs += [tables.passive(cell, corner, Path(netlist).resolve(), ports, pin) for pin in cell.passive]
    jobs += [tables.capacitance(cell, corner, Path(netlist).resolve(), ports),
             tables.leakage(cell, corner, Path(netlist).resolve(), ports)]
    return jobs


def figures_of(cell, jobs, results):
    by_name = {job.name: results[(cell.name, job.name)] for job in jobs if job.cell == cell.name}
    if isinstance(cell, cells.Sequential):
        figures = {"clock": by_name[f"{cell.clock}_{cell.output}"], "passive": by_name[f"{cell.data}_passive"],
                   "setup": {edge: by_name[f"setup_{edge}"] for edge in ("rise", "fall")},
                   "hold": {edge: by_name[f"hold_{edge}"] for edge in ("rise", "fall")},
                   "capacitance": by_name["capacitance"], "leakage": by_name["leakage"]}
        if cell.kind == "latch":
            figures["data_arc"] = by_name[f"{cell.data}_{cell.output}_0"]
        return figures
    arcs = [by_name[job.name] for job in jobs if job.cell == cell.name][:len(cell.arcs)]
    return {"arcs": arcs,
            "passive": {pin: by_name[f"{pin}_passive"] for pin in cell.passive},
            "capacitance": by_name["capacitance"],
            "leakage": by_name["leakage"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--limits", default="signoff/bosk.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef/bosk.lef")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--cells", nargs="*", default=list(cells.ALL))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS") or len(os.sched_getaffinity(0))))
    args = parser.parse_args(argv)
    try:
        corner = corner_of(args.limits, args.corner)
        lef = Path(args.lef).read_text()
        chosen = [cells.ALL[name] for name in args.cells]
        jobs = [job for cell in chosen for job in jobs_of(cell, corner, Path(args.netlists) / f"{cell.name}.spice")]
        results = run_all(jobs, Path(args.work) / corner.name, args.jobs)
        written = [(cell, area_of(lef, cell.name), figures_of(cell, jobs, results)) for cell in chosen]
    except (CharError, OSError, KeyError, ValueError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(liberty.library_text(corner, written))
    def rounded(value):
        return float(f"{value:.6g}")

    report = {cell.name: {"capacitance_pf": {pin: [dict(c, rise=rounded(c["rise"] * 1e12), fall=rounded(c["fall"] * 1e12))
                                                   for c in caps]
                                             for pin, caps in figures["capacitance"].items()},
                          "leakage_pw": [[cell.when(*s) if isinstance(cell, cells.Sequential) else liberty.when_of(s),
                                          rounded(w * 1e12)] for s, w in figures["leakage"]]}
              for cell, area, figures in written}
    out.with_suffix(".json").write_text(json.dumps(report, indent=1) + "\n")
    print(f"char: wrote {out} ({len(jobs)} decks)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
