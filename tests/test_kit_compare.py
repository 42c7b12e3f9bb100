"""The README's comparison with the kit: interpolation on the table index, the worst leakage state and bad input."""

import subprocess
import sys

import pytest

from conftest import ROOT, load_module

kit_compare = load_module("kit_compare", ROOT / "tools" / "kit_compare.py")
from char.liberty_read import LibertyError, parse  # noqa: E402

AXIS = [0.001, 0.0234, 0.039]
VALUES = [10.0, 20.0, 40.0]


def test_interpolation_at_and_between_points():
    assert kit_compare.interpolate(AXIS, VALUES, 0.0234) == 20.0
    # halfway between 0.0234 and 0.039 by hand: 20 + 0.5 * 20
    assert kit_compare.interpolate(AXIS, VALUES, (0.0234 + 0.039) / 2) == pytest.approx(30.0)
    assert kit_compare.interpolate(AXIS, VALUES, 0.001) == 10.0
    assert kit_compare.interpolate(AXIS, VALUES, 0.039) == 40.0


@pytest.mark.parametrize("x", [0.001 - 1e-6, 0.039 + 1e-6])
def test_interpolation_just_outside_the_index_fails(x):
    with pytest.raises(LibertyError, match="outside the index"):
        kit_compare.interpolate(AXIS, VALUES, x)


def library(leakages, arcs=1):
    states = "".join(f'leakage_power () {{ value : {v}; when : "s{k}"; }}\n' for k, v in enumerate(leakages))
    table = 'index_1 ("0.01, 1"); index_2 ("0.01, 1"); values ("1, 2", "3, 4");'
    timing = (f'timing () {{ related_pin : "A"; timing_type : combinational; cell_rise (t) {{ {table} }} '
              f'cell_fall (t) {{ {table} }} }}\n') * arcs
    return parse(f"library (x) {{ cell (C) {{ {states} pin (Z) {{ direction : output; {timing} }} }} }}").one("cell", "C")


@pytest.mark.parametrize("leakages", [[5.0, 9.0], [9.0, 5.0]])
def test_worst_leakage_in_either_order(leakages):
    assert kit_compare.worst_leakage(library(leakages)) == 9.0


def test_no_leakage_state_fails():
    with pytest.raises(LibertyError, match="no leakage_power"):
        kit_compare.worst_leakage(library([]))


def test_data_delay_is_the_mean_of_rise_and_fall():
    kit_compare.SLEW_NS, kit_compare.LOAD_PF = 0.01, 1.0
    try:
        assert kit_compare.data_delay(library([1.0]), "A", "Z") == 2.0
    finally:
        kit_compare.SLEW_NS, kit_compare.LOAD_PF = 0.0966, 0.039


@pytest.mark.parametrize("arcs", [0, 2])
def test_data_arc_missing_or_doubled_fails(arcs):
    with pytest.raises(LibertyError, match=f"{arcs} combinational or rising_edge arcs"):
        kit_compare.data_delay(library([1.0], arcs=arcs), "A", "Z")


def test_table_of_the_committed_liberty():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "kit_compare.py")], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("| ") and "_X" in line]
    assert [row.split("|")[1].strip() for row in rows] == ["TINV_X1", "MUX2_X1", "DLAT_C2MOS_X1", "DFF_TGMS_X1", "EBUF_X8"]
    readme = (ROOT / "README.md").read_text()
    for row in rows:
        cells = [c.strip() for c in row.split("|")[1:-1]]
        assert f"| {cells[1]} | {cells[2]} | {cells[3]} |" in readme, f"the README lacks the figures of {cells[0]}"
        assert f"| {cells[4]} | {cells[5]} |" in readme, f"the README lacks the kit's figures beside {cells[0]}"


def test_missing_liberty_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "kit_compare.py"), "--ours", str(tmp_path / "none.lib")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "kit_compare.py:" in result.stderr
