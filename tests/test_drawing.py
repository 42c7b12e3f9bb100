"""Each recipe drawn at the ends of its parameters' ranges, and the guards that fail a drawing that never ends."""

import inspect
import json
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

import conftest
from conftest import ROOT, draw_cell, recipe
from bosk import primitives

CELLS = ["TINV_X1", "MUX2_X1", "DLAT_C2MOS_X1", "DFF_TGMS_X1", "EBUF_X8"]
HANG = ROOT / "tests" / "cases" / "draw_guard" / "klayout"

# Ranges of the recipe parameters that are not off-path sizes
OTHER_RANGES = {"clock_inverters": (1, 2)}


def range_ends(name):
    """The settings of a recipe other than its defaults: the four corners of the off-path length and stack
    ranges, and each other parameter at both ends of its range."""
    parameters = inspect.signature(recipe(name).devices).parameters
    limits = primitives.Limits()
    settings = []
    for parameter in parameters:
        if parameter in ("off_path_length", "off_path_stack"):
            continue
        assert parameter in OTHER_RANGES, f"{name}: no range is known for parameter {parameter}"
        settings += [{parameter: end} for end in OTHER_RANGES[parameter]]
    if "off_path_length" in parameters:
        for length in (f"{limits.least_length}n", f"{limits.longest_length}n"):
            for stack in ("1", str(primitives.MOST_STACK)):
                settings.append({"off_path_length": length, "off_path_stack": stack})
    plain = recipe(name).devices()
    return [s for s in settings if recipe(name).devices(**s) != plain]


POINTS = [(name, setting) for name in CELLS for setting in range_ends(name)]


def test_range_ends_cover_each_recipe_parameter():
    assert {json.dumps(s, sort_keys=True) for name, s in POINTS if name == "DFF_TGMS_X1"} == {
        '{"clock_inverters": 1}',
        '{"off_path_length": "130n", "off_path_stack": "4"}',
        '{"off_path_length": "2000n", "off_path_stack": "1"}',
        '{"off_path_length": "2000n", "off_path_stack": "4"}'}
    assert not [s for name, s in POINTS if name == "TINV_X1"]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Every point drawn into a folder of its own, as many at once as this process has cores."""
    def one(index):
        name, setting = POINTS[index]
        target = tmp_path_factory.mktemp(f"point{index}") / f"{name}.gds"
        return draw_cell(name, target, setting), target
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(one, range(len(POINTS))))


@pytest.mark.parametrize("index", range(len(POINTS)), ids=[f"{n}-{json.dumps(s)}" for n, s in POINTS])
def test_recipe_draws_at_the_ends_of_its_ranges(drawn, index):
    name, setting = POINTS[index]
    result, target = drawn[index]
    assert result.returncode == 0 and target.is_file(), f"{name} {setting} was not drawn:\n{result.stderr}{result.stdout}"


def test_unknown_recipe_parameter_fails_with_the_cell_named(tmp_path):
    result = draw_cell("MUX2_X1", tmp_path / "MUX2_X1.gds", {"off_path_width": "1u"})
    assert result.returncode != 0
    assert "draw_cell.py: MUX2_X1: " in result.stderr + result.stdout


@pytest.mark.parametrize("text", ["{\"off_path_stack\": ", "[\"off_path_stack\", \"2\"]"])
def test_garbled_parameters_fail(tmp_path, text):
    result = subprocess.run(["klayout", "-zz", "-rd", "cell=MUX2_X1", "-rd", f"out={tmp_path / 'MUX2_X1.gds'}", "-rd",
                             f"parameters={text}", "-r", str(ROOT / "tools" / "draw_cell.py")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "are no JSON object" in result.stderr + result.stdout
    assert not (tmp_path / "MUX2_X1.gds").exists()


# Guards against a hang

def test_makefile_guard_names_a_drawing_that_never_ends(tmp_path):
    # the stand-in sleeps past this test's own time-out, so only the guard can end it in time
    command = ["make", "--no-print-directory", "-o", "build/core/libbosk.so", f"GDS_DIR={tmp_path}", "DRAW_GUARD_SECONDS=1", "DRAW_GUARD_KILL_SECONDS=1",
               f"KLAYOUT={HANG}", f"{tmp_path}/TINV_X1.gds"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "drawing TINV_X1 did not end within 1 s" in result.stdout
    assert not (tmp_path / "TINV_X1.gds").exists()


def test_test_guard_names_a_drawing_that_never_ends(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{HANG.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(conftest, "draw_guard_seconds", lambda: 1)
    with pytest.raises(pytest.fail.Exception, match=r"drawing EBUF_X8 \{\"off_path_stack\": \"2\"\} did not end within 1 s"):
        draw_cell("EBUF_X8", tmp_path / "EBUF_X8.gds", {"off_path_stack": "2"})

