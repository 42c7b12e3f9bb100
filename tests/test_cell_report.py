import subprocess
import sys

from conftest import ROOT

TOOL = [sys.executable, str(ROOT / "tools" / "cell_report.py")]


def run(*args):
    return subprocess.run(TOOL + list(args), capture_output=True, text=True, timeout=60)


def test_tinv_row_matches_hand_figures():
    result = run("TINV_X1=sg13g2_einvn_2")
    assert result.returncode == 0, result.stderr
    row = result.stdout.splitlines()[2].split("|")
    # 7 sites of 0.48 um by 3.78 um; the kit cell is 4.32 by 3.78 um
    assert row[2].strip() == "7"
    assert row[3].strip() == f"{7 * 0.48 * 3.78:.2f}"
    assert row[5].strip() == f"{4.32 * 3.78:.2f}"
    assert row[6].strip() == "78%"


def test_double_height_row_uses_the_double_template():
    result = run("EBUF_X8=sg13g2_ebufn_8")
    assert result.returncode == 0, result.stderr
    row = result.stdout.splitlines()[2].split("|")
    # 20 sites of 0.48 um by 7.56 um; the kit cell is 12.0 by 3.78 um
    assert row[2].strip() == "20"
    assert row[3].strip() == f"{20 * 0.48 * 7.56:.2f}"
    assert row[5].strip() == f"{12.0 * 3.78:.2f}"


def test_unknown_kit_cell_fails():
    result = run("TINV_X1=nokit_inv_1")
    assert result.returncode != 0
    assert "no MACRO nokit_inv_1" in result.stderr


def test_missing_recipe_fails():
    result = run("NOCELL_X1=sg13g2_inv_1")
    assert result.returncode != 0
    assert "no recipe" in result.stderr


def test_pair_without_kit_cell_fails():
    result = run("TINV_X1")
    assert result.returncode != 0
    assert "is not NAME=KIT_CELL" in result.stderr
