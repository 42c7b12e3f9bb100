"""Column rules of the plan, through the C API."""

import klayout.db as db
import pytest

from conftest import make_cell
from bosk import core

NMOS, PMOS = core.NMOS, core.PMOS


def test_end_contact_offset_follows_gate_length():
    assert core.end_contact_offset(130) == 255
    assert core.end_contact_offset(200) == 290


def test_end_contact_drawn_at_offset(tmpl):
    cell = make_cell("INV", [(NMOS, "n", "Y", "A", "VSS", 740, 200), (PMOS, "p", "Y", "A", "VDD", 1120, 200)], ["A", "Y"], tmpl)
    cell.generate()
    gate_x = 240 + 480 * cell.gate_column("n")
    contacts = sorted({(s.x0 + s.x1) // 2 for s in cell.shapes() if s.layer == core.LAYER_CONT and 500 < s.y0 < 1500})
    assert contacts == [gate_x - 290, gate_x + 290]


def test_series_gates_adjacent_up_to_300_nm():
    assert core.series_pitch(300) == 1
    assert core.series_pitch(305) == 2


def stack_columns(tmpl, l):
    cell = make_cell("STACK", [(NMOS, "n", "Y", "A", "VSS", 740, l, 1, 2), (PMOS, "p", "Y", "A", "VDD", 1120, l)], ["A", "Y"], tmpl)
    cell.place()
    return cell.gate_column("n.s2") - cell.gate_column("n.s1")


def test_series_stack_at_300_nm_on_adjacent_columns(tmpl):
    assert abs(stack_columns(tmpl, 300)) == 1


def test_series_stack_at_305_nm_takes_a_free_column(tmpl):
    assert abs(stack_columns(tmpl, 305)) == 2


def test_shared_contact_two_columns_apart(tmpl):
    cell = make_cell("NAND", [
        (NMOS, "a", "Y", "A", "VSS", 740, 130), (NMOS, "b", "Y", "B", "VSS", 740, 130),
        (PMOS, "pa", "Y", "A", "VDD", 1120, 130), (PMOS, "pb", "Y", "B", "VDD", 1120, 130)], ["A", "B", "Y"], tmpl)
    cell.place()
    assert abs(cell.gate_column("a") - cell.gate_column("b")) == 2


def test_strip_break_takes_three_columns(tmpl):
    cell = make_cell("TWO", [(NMOS, "a", "Y", "A", "VSS", 740, 130), (NMOS, "b", "Z", "B", "X", 740, 130)], ["A", "B", "Y", "Z", "X"], tmpl)
    cell.place()
    assert abs(cell.gate_column("a") - cell.gate_column("b")) == 3


def test_first_gate_on_column_one(tmpl):
    cell = make_cell("INV", [(NMOS, "n", "Y", "A", "VSS", 740, 130), (PMOS, "p", "Y", "A", "VDD", 1120, 130)], ["A", "Y"], tmpl)
    cell.place()
    assert cell.gate_column("n") == 1
    assert cell.info().columns == 3


def test_transmission_gate_gates_on_different_columns(tmpl):
    cell = make_cell("TG", [(NMOS, "n", "B", "C", "A", 740, 130), (PMOS, "p", "B", "CB", "A", 1120, 130)], ["A", "B", "C", "CB"], tmpl)
    cell.place()
    assert cell.gate_column("n") != cell.gate_column("p")


def gate_widths(shapes):
    """Widths of the drawn gates, left to right: the height of each piece where GatPoly crosses Activ."""
    def region(layer):
        return db.Region([db.Box(s.x0, s.y0, s.x1, s.y1) for s in shapes if s.layer == layer])
    gates = (region(core.LAYER_ACTIV) & region(core.LAYER_GATPOLY)).merged()
    return [box.height() for box in sorted((p.bbox() for p in gates.each()), key=lambda b: b.left)]


# 875 nm is 175 grid steps, so the first finger takes the odd step; 1000 nm is 200 steps, so the first two do
@pytest.mark.parametrize("w, fingers, widths", [(875, 2, [440, 435]), (1000, 3, [335, 335, 330]), (880, 2, [440, 440])])
def test_uneven_finger_split_sums_to_the_width(tmpl, w, fingers, widths):
    cell = make_cell("SPLIT", [(NMOS, "n", "Y", "A", "VSS", w, 130, fingers)], [], tmpl)
    cell.generate()
    drawn = gate_widths(cell.shapes())
    assert sum(drawn) == w
    assert sorted(drawn, reverse=True) == widths
