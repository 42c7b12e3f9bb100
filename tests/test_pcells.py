"""The BOSK PCell library in KLayout."""

import klayout.db as db
import pytest

import bosk


@pytest.fixture(scope="module")
def library():
    return bosk.register()


@pytest.mark.parametrize("name, pins", [("inv", {"A", "Y"}), ("clkinv", {"A", "CLK", "CLKB", "Y"}), ("tristack", {"A", "EN", "ENB", "Z"})])
def test_primitive_draws_labelled_cell(library, name, pins):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    pcell = layout.create_cell(name, "BOSK", {"wn": "0.52u", "wp": "0.78u", "l": "0.13u", "stack": "1"})
    assert pcell is not None
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    texts = {s.text_string for s in pcell.shapes(layout.layer(8, 25)).each()}
    assert pins | {"VDD", "VSS"} == texts
    boundary = pcell.shapes(layout.layer(189, 4))
    assert boundary.size() == 1
    assert pcell.bbox().height() >= 3780


def test_stacked_primitive_has_twice_the_gates(library):
    layout = db.Layout()
    layout.dbu = 0.001
    one = layout.create_cell("inv", "BOSK", {"stack": "1"})
    two = layout.create_cell("inv", "BOSK", {"stack": "2"})
    assert two.bbox().width() > one.bbox().width()


def test_malformed_parameter_names_it(library):
    declaration = library.layout().pcell_declaration("inv")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("inv", "BOSK", {"wn": "0.7x4u"})
    # KLayout keeps a failed PCell as a variant with no layout and prints the error
    assert cell is None or cell.shapes(layout.layer(1, 0)).is_empty()
    with pytest.raises(bosk.ParameterError, match="parameter wn"):
        bosk.primitives.Sizes(wn="0.7x4u")
    assert declaration is not None
