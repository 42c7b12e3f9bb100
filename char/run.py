"""Runs of the decks: one ngspice process with one thread for each deck, in a folder of its own, on a pool of
workers. A run that fails, or a value that is missing or unreadable, stops the build with the cell, deck and
point named."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

POINT = re.compile(r"^point (\d+)((?: \S+=\S*)*)\s*$")
COMPLAINT = re.compile(r"warning|error|ignored", re.I)

# A deck that runs this long is taken as a hung ngspice. The longest deck takes about two minutes, so this guards
# against a hang and limits no measurement.
GUARD_SECONDS = 3600


class CharError(Exception):
    pass


def environment():
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    if not env.get("PDK_ROOT"):
        raise CharError("PDK_ROOT is not set")
    return env


def spiceinit():
    path = Path(environment()["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise CharError(f"no {path}")
    return path


def parse(job, output):
    """The values printed at each point of a job, as dicts of floats, in point order."""
    found = {}
    for line in output.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        index = int(match.group(1))
        values = {}
        for item in match.group(2).split():
            name, _, text = item.partition("=")
            try:
                values[name] = float(text)
            except ValueError:
                values[name] = math.nan
            if not math.isfinite(values[name]):
                raise CharError(f"{job.cell} {job.name} point {index}: {name} is {text!r}, not a number "
                                f"(a measure that failed)")
        found[index] = values
    printed = []
    for index in range(len(job.points)):
        if index not in found:
            raise CharError(f"{job.cell} {job.name} point {index}: ngspice printed no values")
        missing = [name for name in job.names if name not in found[index]]
        if missing:
            raise CharError(f"{job.cell} {job.name} point {index}: ngspice printed no value {', '.join(missing)}")
        printed.append(found[index])
    return printed


def run_one(job, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(job.text)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment(), capture_output=True,
                                text=True, timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        raise CharError(f"{job.cell} {job.name}: ngspice did not end within {GUARD_SECONDS} s") from None
    except FileNotFoundError:
        raise CharError(f"{job.cell} {job.name}: no ngspice on the PATH") from None
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharError(f"{job.cell} {job.name}: ngspice ended with status {result.returncode} (see {folder}/ngspice.out)")

    printed = parse(job, result.stdout)

    # ngspice drops a line that it cannot read with only a warning and goes on, so any complaint fails the run
    complaints = [line.strip() for line in (result.stdout + result.stderr).splitlines() if COMPLAINT.search(line)]
    if complaints:
        raise CharError(f"{job.cell} {job.name}: ngspice complained: {complaints[0]} (see {folder}/ngspice.out)")
    return job.read(printed)


def run_all(jobs, root, workers):
    """Every job's figures, keyed by (cell, job name)."""
    root = Path(root)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(job.cell, job.name): pool.submit(run_one, job, root / job.cell / job.name) for job in jobs}
        return {key: future.result() for key, future in futures.items()}
