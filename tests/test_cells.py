"""Every cell draws the same GDS twice, and needs no more columns or Metal2 wires than recorded."""

import json
import os
import subprocess

import pytest

from conftest import ROOT, make_cell, recipe
from bosk import core

COUNTS = json.loads((ROOT / "cells" / "counts.json").read_text())


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_columns_and_metal2_within_record(name, tmpl):
    r = recipe(name)
    cell = make_cell(r.NAME, r.devices(), r.PINS, tmpl)
    cell.generate()
    info = cell.info()
    assert info.columns <= COUNTS[name]["columns"], f"{name} needs {info.columns} columns"
    assert info.metal2_wires <= COUNTS[name]["metal2_wires"], f"{name} needs {info.metal2_wires} Metal2 wires"


def test_tinv_columns_match_hand_count(tmpl):
    # enable inverter on column 1, supply contacts on 2, stack gates on 3 and 5 (N) and 4 and 5 (P),
    # one free column for the right end pad: seven sites
    r = recipe("TINV_X1")
    cell = make_cell(r.NAME, r.devices(), r.PINS, tmpl)
    cell.generate()
    assert [cell.gate_column(d) for d in ("ien", "iep", "tne", "tnd", "tpe", "tpd")] == [1, 1, 3, 5, 4, 5]
    assert cell.info().columns == 7
    assert cell.info().width == 3360


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_same_gds_twice(name, tmp_path):
    outputs = []
    for run in range(2):
        target = tmp_path / f"{name}_{run}.gds"
        result = subprocess.run(
            ["klayout", "-zz", "-rd", f"cell={name}", "-rd", f"out={target}", "-r", str(ROOT / "tools" / "draw_cell.py")],
            capture_output=True, text=True, env=dict(os.environ), timeout=120)
        assert result.returncode == 0, result.stderr + result.stdout
        outputs.append(target.read_bytes())
    assert outputs[0] == outputs[1]
    assert len(outputs[0]) > 1000


def test_draw_driver_fails_without_recipe(tmp_path):
    result = subprocess.run(
        ["klayout", "-zz", "-rd", "cell=NOCELL_X1", "-rd", f"out={tmp_path / 'x.gds'}", "-r", str(ROOT / "tools" / "draw_cell.py")],
        capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "no recipe" in result.stderr + result.stdout
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_signal_pins_land_a_via(name, tmpl):
    # design review r3: a pin holds a Via1 with its endcap enclosure, and meets M1.d on its own
    r = recipe(name)
    cell = make_cell(r.NAME, r.devices(), r.PINS, tmpl)
    cell.generate()
    pins = [s for s in cell.shapes() if s.layer == core.LAYER_METAL1_PIN and s.net.decode() in r.PINS]
    assert sorted(s.net.decode() for s in pins) == sorted(r.PINS)
    for s in pins:
        width, height = sorted((s.x1 - s.x0, s.y1 - s.y0))
        assert width >= 210 and height >= 290
        assert width * height >= core.rule("M1_d")
