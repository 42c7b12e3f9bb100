import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "pcells" / "python"))

from bosk import core, template  # noqa: E402


@pytest.fixture(scope="session")
def tmpl():
    return template.load()


def make_cell(name, devices, pins, tmpl):
    cell = core.Cell(name, tmpl)
    for device in devices:
        cell.add_device(*device)
    for pin in pins:
        cell.add_pin(pin)
    return cell


def recipe_template(r):
    """The template that a recipe names, single-height unless it says otherwise."""
    return template.load(ROOT / "templates" / f"{getattr(r, 'TEMPLATE', 'single')}.json")


def load_module(name, path):
    """A script of the project loaded as a module, for tests of its functions."""
    import importlib.util

    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def post_figures(main, argv, capsys):
    """A bench's post script run through its main in this process: the exit code, the figures of its lines
    'name = value' and its standard error."""
    code = main(argv)
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values, captured.err


def post_refusal(main, argv, capsys):
    """The standard error of a post script's main that must refuse its input: exit code 1 and no figures."""
    code, values, err = post_figures(main, argv, capsys)
    assert code == 1
    assert values == {}
    return err


def signoff_sim(bench, out, *options, corner="tt"):
    """`signoff sim` of one bench at one corner on two jobs: the finished run and the figures of its summary line."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on the PATH"
    environment = os.environ | {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "PYTHON_EXE": os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")}
    done = subprocess.run([signoff, "sim", "signoff/bosk.toml", bench, "--corner", corner, "-j", "2", "--out", str(out),
                           *options], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    summary = f"{bench} {corner}: "
    line = next((line for line in done.stdout.splitlines() if line.startswith(summary)), "")
    values = dict(re.findall(r"(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)(?:,|$)", line.removeprefix(summary)))
    return done, {name: float(value) for name, value in values.items()}


def recipe(name):
    return load_module(name, ROOT / "cells" / name / f"{name}.py")


def draw_guard_seconds():
    """The Makefile's guard against a drawing that never ends, read from the Makefile so that it is set once."""
    found = re.search(r"^DRAW_GUARD_SECONDS \?= (\d+)$", (ROOT / "Makefile").read_text(), re.M)
    assert found, "the Makefile sets no DRAW_GUARD_SECONDS"
    return int(found.group(1))


def draw_cell(cell, target, parameters=None):
    """One cell drawn by tools/draw_cell.py as the Makefile draws it, with recipe parameters other than the defaults.
    A drawing that passes the Makefile's guard fails the test with the cell named."""
    command = ["klayout", "-zz", "-rd", f"cell={cell}", "-rd", f"out={target}"]
    if parameters:
        command += ["-rd", f"parameters={json.dumps(parameters)}"]
    command += ["-r", str(ROOT / "tools" / "draw_cell.py")]
    seconds = draw_guard_seconds()
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        pytest.fail(f"drawing {cell} {json.dumps(parameters or {})} did not end within {seconds} s")


def draw_views(folder, cells):
    """The cells' GDS, and bosk_sites.lef and bosk.lef, written into folder with the tools and arguments of the
    Makefile's cells and lef rules."""
    gds = []
    for cell in cells:
        target = folder / f"{cell}.gds"
        result = draw_cell(cell, target)
        assert result.returncode == 0 and target.is_file(), f"{cell} was not drawn:\n{result.stderr}{result.stdout}"
        gds.append(target)

    lef, sites = folder / "bosk.lef", folder / "bosk_sites.lef"
    command = [sys.executable, str(ROOT / "tools" / "write_lef.py")]
    command += [f"--gds={path}" for path in gds]
    command += [f"--pins={ROOT / 'cells' / cell / 'pins.json'}" for cell in cells]
    command += ["--out", str(lef), "--sites-out", str(sites)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return gds, sites, lef


def guarantee_findings(shapes, tmpl):
    """The core's geometry guarantee on a shape list, one line a finding, empty when the list is accepted."""
    try:
        core.check_shapes(shapes, tmpl)
    except core.BoskError as error:
        assert error.status == "rule", str(error)
        lines = str(error).splitlines()
        assert lines[0].startswith("geometry guarantee: "), lines[0]
        if len(lines) == 1:
            return [lines[0][len("geometry guarantee: "):]]
        assert re.search(rf" and {len(lines) - 2} more$", lines[0]), lines[0]
        return [line.strip() for line in lines[1:]]
    return []
