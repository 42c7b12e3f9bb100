"""Each core mutant of tests/faults/core, applied to a copy of the core, fails the tests that guard against it."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults" / "core"

GUARDS = {
    "finger_split_wider": ["tests/test_rules_geometry.py::test_uneven_finger_split_sums_to_the_width"],
    "width_off_grid": ["tests/test_bad_input.py::test_width_off_the_5_nm_grid_in_core"],
    "first_error_lost": ["tests/test_router.py::test_cell_that_no_placement_routes_reports_the_first_route_error"],
    "anchor_walk_stuck": ["tests/test_cells.py::test_same_gds_twice[TINV_X1]"],
    "poly_contact_cutless": ["tests/test_geometry_guarantee.py::test_each_poly_contact_of_a_cell_without_its_cut_is_refused[TINV_X1]"],
}


def test_every_mutant_has_guards():
    assert sorted(p.stem for p in FAULTS.glob("*.patch")) == sorted(GUARDS)


def mutant_core(folder, name):
    """The core with one mutant applied, built in folder. The patch's context must match exactly, though its lines
    may have moved."""
    shutil.copytree(ROOT / "core", folder / "core")
    applied = subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", "-i", str(FAULTS / f"{name}.patch")],
                             cwd=folder, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    build = folder / "build"
    jobs = os.environ.get("JOBS") or str(os.cpu_count() or 1)
    for command in (["cmake", "-S", str(folder / "core"), "-B", str(build), "-DCMAKE_BUILD_TYPE=Release"],
                    ["cmake", "--build", str(build), "-j", jobs]):
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, result.stdout + result.stderr
    return build / "libbosk.so"


@pytest.mark.parametrize("name", sorted(GUARDS))
def test_mutant_fails_its_guards(tmp_path, name):
    library = mutant_core(tmp_path, name)
    environment = dict(os.environ, BOSK_LIB=str(library))
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rf", "--basetemp", str(tmp_path / "runs"),
                             *GUARDS[name]], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    assert result.returncode == 1, result.stdout + result.stderr
    failed = set(re.findall(r"^FAILED (\S+)", result.stdout, re.M))
    for guard in GUARDS[name]:
        assert any(f == guard or f.startswith(guard + "[") for f in failed), f"{guard} passes with {name}:\n{result.stdout}"
