"""Placement of long, narrow and wide devices through the C API: the old failing cases of the primitives."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT, make_cell
from bosk import core

NMOS, PMOS = core.NMOS, core.PMOS
CELL_EDGE_PSD = 70


def inverter(tmpl, wn, wp, l, stack=1, fingers=1):
    return make_cell("INV", [(NMOS, "n", "Y", "A", "VSS", wn, l, fingers, stack),
                             (PMOS, "p", "Y", "A", "VDD", wp, l, fingers, stack)], ["A", "Y"], tmpl)


def shapes_on(cell, layer):
    return [s for s in cell.shapes() if s.layer == layer]


@pytest.mark.parametrize("l", [545, 550])
def test_pmos_activ_keeps_psd_enclosure_at_the_cell_edge(tmpl, l):
    cell = inverter(tmpl, 380, 300, l)
    cell.generate()
    width = cell.info().width
    psd = core.rule("pSD_c")
    for s in shapes_on(cell, core.LAYER_ACTIV):
        if s.y0 >= tmpl.psd_pmos_bottom and s.y1 <= tmpl.psd_pmos_top:
            assert s.x0 + CELL_EDGE_PSD >= psd
            assert width - s.x1 + CELL_EDGE_PSD >= psd


@pytest.mark.parametrize("l", [585, 600, 850])
def test_strip_end_pads_keep_metal1_width_and_endcap(tmpl, l):
    cell = inverter(tmpl, 380, 300, l)
    cell.generate()
    metal = shapes_on(cell, core.LAYER_METAL1)
    endcap = core.rule("M1_c1")
    for contact in shapes_on(cell, core.LAYER_CONT):
        pads = [m for m in metal if m.x0 <= contact.x0 and m.x1 >= contact.x1 and m.y0 <= contact.y0 and m.y1 >= contact.y1]
        assert pads, f"contact at {contact.x0} nm has no Metal1 over it"
        assert any(min(m.x1 - m.x0, m.y1 - m.y0) >= core.rule("M1_a") for m in pads)
        assert any(m.y0 <= contact.y0 - endcap and m.y1 >= contact.y1 + endcap for m in pads) or \
            any(m.x0 <= contact.x0 - endcap and m.x1 >= contact.x1 + endcap for m in pads)


def test_shared_contact_clears_both_long_gates(tmpl):
    # two fingers share their drain contact; at L 0.6 um the contact needs two columns on each side
    cell = inverter(tmpl, 1600, 2000, 600, fingers=2)
    cell.place()
    assert abs(cell.gate_column("n.f1") - cell.gate_column("n.f2")) == 4


def test_long_gates_of_other_nets_keep_clear_across_the_strips(tmpl):
    cell = make_cell("TRI", [(NMOS, "nd", "Z", "A", "xn", 740, 500), (NMOS, "ne", "xn", "EN", "VSS", 740, 500),
                             (PMOS, "pd", "Z", "A", "xp", 1120, 500), (PMOS, "pe", "xp", "ENB", "VDD", 1120, 500)],
                     ["A", "EN", "ENB", "Z"], tmpl)
    cell.generate()
    assert abs(cell.gate_column("ne") - cell.gate_column("pe")) >= 2


def test_short_gates_of_other_nets_may_sit_on_adjacent_columns(tmpl):
    cell = make_cell("TRI", [(NMOS, "nd", "Z", "A", "xn", 740, 130), (NMOS, "ne", "xn", "EN", "VSS", 740, 130),
                             (PMOS, "pd", "Z", "A", "xp", 1120, 130), (PMOS, "pe", "xp", "ENB", "VDD", 1120, 130)],
                     ["A", "EN", "ENB", "Z"], tmpl)
    cell.place()
    assert abs(cell.gate_column("ne") - cell.gate_column("pe")) == 1


@pytest.mark.parametrize("wn", [300, 320, 375])
def test_narrow_nmos_holds_its_contacts(tmpl, wn):
    cell = inverter(tmpl, wn, 1120, 130)
    cell.generate()
    contacts = [s for s in shapes_on(cell, core.LAYER_CONT) if 500 < s.y0 < 1500]
    assert len(contacts) == 2


def test_wide_device_folds_into_the_fewest_fingers(tmpl):
    cell = inverter(tmpl, 875, 1155, 130, fingers=0)
    cell.place()
    for device in ("n.f1", "n.f2", "p.f1", "p.f2"):
        cell.gate_column(device)
    with pytest.raises(core.BoskError, match="no device segment n.f3"):
        cell.gate_column("n.f3")


def test_uneven_fold_keeps_the_total_width(tmpl):
    cell = inverter(tmpl, 875, 1120, 130, fingers=2)
    cell.generate()
    gates = sorted((s.y1 - s.y0 for s in shapes_on(cell, core.LAYER_ACTIV) if s.y1 <= 1500 and s.y0 > 300))
    assert cell.info().devices == 4
    assert sum(gates) >= 875


DRAW = """
import sys
sys.path.insert(0, {python!r})
from bosk import core, template
t = template.load()
cell = core.Cell("LONG", t)
cell.add_device(core.NMOS, "n", "Y", "A", "VSS", {wn}, {l}, 1, {stack})
cell.add_device(core.PMOS, "p", "Y", "A", "VDD", 300, {l}, 1, {stack})
cell.add_pin("A")
cell.add_pin("Y")
cell.generate()
print(cell.info().columns)
"""


@pytest.mark.parametrize("l, stack", [(1000, 2), (895, 1), (900, 1)])
def test_long_gate_returns(l, stack):
    # these points hung in the pad growth loop before it was bounded
    script = DRAW.format(python=str(ROOT / "pcells" / "python"), wn=380, l=l, stack=stack)
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=60,
                            env=dict(os.environ))
    assert result.returncode == 0, result.stderr
    assert int(result.stdout.split()[-1]) > 0
