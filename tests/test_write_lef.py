"""Tests of tools/write_lef.py on small cells drawn here with klayout.db."""

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "write_lef.py"

spec = importlib.util.spec_from_file_location("write_lef", SCRIPT)
write_lef = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_lef)

PINS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "POWER", "VSS": "GROUND"}


def draw(
    tmp_path,
    name="PROBE_X1",
    width=1440,
    height=3780,
    boundary=True,
    labels=None,
    pins=None,
    extra=(),
    dbu=0.001,
):
    """Draw a rail cell with pins A and Y, a VSS stub, an inner wire and a Metal2 wire.

    labels and pins replace the default {pin: position} and {pin: box}; extra adds (layer, shape) pairs.
    """
    layout = kdb.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    layer = {key: layout.layer(*key) for key in [(8, 0), (8, 2), (8, 25), (10, 0), (10, 2), (189, 4)]}

    rail_top = height
    if pins is None:
        pins = {
            "VSS": kdb.Box(0, -220, width, 220),
            "VDD": kdb.Box(0, rail_top - 220, width, rail_top + 220),
            "A": kdb.Box(310, 1520, 625, 1850),
            "Y": kdb.Box(855, 2300, 1085, 3100),
        }
    if labels is None:
        labels = {pin: box.center() for pin, box in pins.items()}

    for box in pins.values():
        cell.shapes(layer[(8, 0)]).insert(box)
        cell.shapes(layer[(8, 2)]).insert(box)
    for pin, position in labels.items():
        cell.shapes(layer[(8, 25)]).insert(kdb.Text(pin, kdb.Trans(position)))

    cell.shapes(layer[(8, 0)]).insert(kdb.Box(330, 220, 590, 1210))
    cell.shapes(layer[(8, 0)]).insert(kdb.Box(855, 610, 1085, 1300))
    cell.shapes(layer[(10, 0)]).insert(kdb.Box(200, 2000, 1200, 2200))
    if boundary:
        cell.shapes(layer[(189, 4)]).insert(kdb.Box(0, 0, width, height))
    for key, shape in extra:
        cell.shapes(layout.layer(*key)).insert(shape)

    path = tmp_path / "gds" / f"{name}.gds"
    path.parent.mkdir(exist_ok=True)
    layout.write(str(path))
    return path


def pins_file(tmp_path, name="PROBE_X1", table=None, text=None):
    path = tmp_path / "cells" / name / "pins.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text if text is not None else json.dumps(PINS if table is None else table))
    return path


def run(tmp_path, gds, pins):
    out = tmp_path / "lef" / "bosk.lef"
    write_lef.write_lef(gds, pins, out)
    return out.read_text()


def refused(tmp_path, gds, pins, *fragments):
    out = tmp_path / "lef" / "bosk.lef"
    with pytest.raises(write_lef.LefError) as caught:
        write_lef.write_lef(gds, pins, out)
    for fragment in fragments:
        assert fragment in str(caught.value)
    assert not out.exists()
    return str(caught.value)


EXPECTED = """\
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PROBE_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN PROBE_X1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 1.52 0.625 1.85 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 2.3 1.085 3.1 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.33 0.22 0.59 1.21 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.855 0.61 1.085 1.3 ;
    LAYER Metal2 ;
      RECT 0.2 2 1.2 2.2 ;
  END
END PROBE_X1

END LIBRARY
"""


def test_abstract_of_a_rail_cell(tmp_path):
    assert run(tmp_path, [draw(tmp_path)], [pins_file(tmp_path)]) == EXPECTED


def test_cells_sorted_and_bytes_repeat(tmp_path):
    gds = [draw(tmp_path, "ZED_X1"), draw(tmp_path, "ALPHA_X1")]
    pins = [pins_file(tmp_path, "ZED_X1"), pins_file(tmp_path, "ALPHA_X1")]
    first = run(tmp_path, gds, pins).encode()
    second = run(tmp_path, list(reversed(gds)), list(reversed(pins))).encode()
    assert first == second
    assert first.index(b"MACRO ALPHA_X1") < first.index(b"MACRO ZED_X1")


def test_port_takes_touching_metal_and_splits_into_rectangles(tmp_path):
    # A Metal1 leg that only touches pin A's shape is part of the port
    leg = kdb.Box(310, 1850, 470, 2600)
    gds = draw(tmp_path, extra=[((8, 0), leg)])
    text = run(tmp_path, [gds], [pins_file(tmp_path)])
    port = text.split("  PIN A\n")[1].split("  END A\n")[0]
    assert "RECT 0.31 1.52 0.625 1.85 ;" in port
    assert "RECT 0.31 1.85 0.47 2.6 ;" in port
    assert "0.31 1.85 0.47 2.6" not in text.split("  OBS\n")[1]


def test_slanted_metal_becomes_polygon(tmp_path):
    slant = kdb.Polygon([kdb.Point(200, 2400), kdb.Point(400, 2400), kdb.Point(600, 2600), kdb.Point(400, 2600)])
    text = run(tmp_path, [draw(tmp_path, extra=[((8, 0), slant)])], [pins_file(tmp_path)])
    assert "      POLYGON 0.2 2.4 0.4 2.6 0.6 2.6 0.4 2.4 ;" in text.split("  OBS\n")[1]


def test_pin_order_follows_pins_file(tmp_path):
    table = {"VSS": "GROUND", "Y": "OUTPUT", "VDD": "POWER", "A": "INPUT"}
    text = run(tmp_path, [draw(tmp_path)], [pins_file(tmp_path, table=table)])
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == ["VSS", "Y", "VDD", "A"]


def test_double_height_cell_takes_double_site(tmp_path):
    text = run(tmp_path, [draw(tmp_path, height=7560)], [pins_file(tmp_path)])
    assert "SIZE 1.44 BY 7.56 ;" in text
    assert "SITE DoubleSite ;" in text


def test_sites_file(tmp_path):
    sites = tmp_path / "lef" / "bosk_sites.lef"
    write_lef.write_lef([draw(tmp_path)], [pins_file(tmp_path)], tmp_path / "lef" / "bosk.lef", sites)
    assert "SIZE 0.48 BY 7.56 ;" in sites.read_text()


def test_height_off_the_sites(tmp_path):
    refused(tmp_path, [draw(tmp_path, height=3785)], [pins_file(tmp_path)], "PROBE_X1", "height 3.785 um")


def test_width_off_the_site_grid(tmp_path):
    refused(tmp_path, [draw(tmp_path, width=1445)], [pins_file(tmp_path)], "PROBE_X1", "width 1.445 um")


def test_boundary_away_from_origin(tmp_path):
    gds = draw(tmp_path, boundary=False, extra=[((189, 4), kdb.Box(-480, 0, 960, 3780))])
    refused(tmp_path, [gds], [pins_file(tmp_path)], "PROBE_X1", "not at the origin")


def test_database_unit_other_than_nanometre(tmp_path):
    refused(tmp_path, [draw(tmp_path, dbu=0.0005)], [pins_file(tmp_path)], "the database unit is 0.0005 um")


def test_missing_boundary(tmp_path):
    refused(tmp_path, [draw(tmp_path, boundary=False)], [pins_file(tmp_path)], "PROBE_X1", "no prBoundary")


def test_pin_shape_without_label(tmp_path):
    labels = {"VSS": kdb.Point(720, 0), "VDD": kdb.Point(720, 3780), "A": kdb.Point(460, 1680)}
    message = refused(tmp_path, [draw(tmp_path, labels=labels)], [pins_file(tmp_path)], "PROBE_X1")
    assert "pin shape at (0.855, 2.3) has no label" in message
    assert "pin Y is in the pins file but has no labelled pin shape" in message


def test_label_without_pin_shape(tmp_path):
    labels = {"VSS": kdb.Point(720, 0), "VDD": kdb.Point(720, 3780), "A": kdb.Point(460, 1680),
              "Y": kdb.Point(970, 2700), "B": kdb.Point(970, 900)}
    refused(tmp_path, [draw(tmp_path, labels=labels)], [pins_file(tmp_path)],
            "PROBE_X1: pin B: label has no Metal1 pin shape under it")


def test_pin_missing_from_pins_file(tmp_path):
    table = {"A": "INPUT", "VDD": "POWER", "VSS": "GROUND"}
    refused(tmp_path, [draw(tmp_path)], [pins_file(tmp_path, table=table)],
            "PROBE_X1: pin Y is in the GDS but not in the pins file")


def test_pins_file_pin_missing_from_gds(tmp_path):
    table = dict(PINS, EN="INPUT")
    refused(tmp_path, [draw(tmp_path)], [pins_file(tmp_path, table=table)],
            "PROBE_X1: pin EN is in the pins file but has no labelled pin shape")


def test_two_labels_on_one_pin_shape(tmp_path):
    labels = {"VSS": kdb.Point(720, 0), "VDD": kdb.Point(720, 3780), "A": kdb.Point(460, 1680),
              "Y": kdb.Point(970, 2700), "Z": kdb.Point(970, 2500)}
    refused(tmp_path, [draw(tmp_path, labels=labels)], [pins_file(tmp_path)],
            "PROBE_X1: Metal1 pin shape at (0.855, 2.3) has labels Y, Z")


def test_two_pins_on_one_wire(tmp_path):
    bridge = kdb.Box(470, 1700, 900, 2400)
    refused(tmp_path, [draw(tmp_path, extra=[((8, 0), bridge)])], [pins_file(tmp_path)],
            "PROBE_X1: pins A and Y are on the same Metal1")


def test_pin_shape_beyond_metal(tmp_path):
    refused(tmp_path, [draw(tmp_path, extra=[((8, 2), kdb.Box(310, 1400, 625, 1600))])], [pins_file(tmp_path)],
            "PROBE_X1: Metal1 pin shape near (0.31, 1.4) is not covered")


def test_metal2_pin_refused(tmp_path):
    refused(tmp_path, [draw(tmp_path, extra=[((10, 2), kdb.Box(200, 2000, 400, 2200))])], [pins_file(tmp_path)],
            "PROBE_X1: has Metal2 pin shapes")


def test_unknown_pin_kind(tmp_path):
    refused(tmp_path, [draw(tmp_path)], [pins_file(tmp_path, table=dict(PINS, Y="TRISTATE"))],
            "PROBE_X1: pin Y has kind 'TRISTATE'")


def test_garbled_pins_file(tmp_path):
    refused(tmp_path, [draw(tmp_path)], [pins_file(tmp_path, text='{"A": "INPUT",')],
            "PROBE_X1: pins file", "is not JSON")


def test_pin_listed_twice(tmp_path):
    text = '{"A": "INPUT", "A": "INPUT", "Y": "OUTPUT", "VDD": "POWER", "VSS": "GROUND"}'
    refused(tmp_path, [draw(tmp_path)], [pins_file(tmp_path, text=text)], "PROBE_X1: pin A is listed twice")


def test_pin_kind_not_a_word(tmp_path):
    refused(tmp_path, [draw(tmp_path)], [pins_file(tmp_path, table=dict(PINS, A=["INPUT"]))],
            "PROBE_X1: pin A has kind ['INPUT']")


def test_missing_pins_file(tmp_path):
    refused(tmp_path, [draw(tmp_path)], [tmp_path / "cells" / "PROBE_X1" / "pins.json"],
            "PROBE_X1: cannot read pins file")


def test_missing_gds(tmp_path):
    refused(tmp_path, [tmp_path / "gds" / "PROBE_X1.gds"], [pins_file(tmp_path)], "cannot read GDS")


def test_pins_file_without_gds(tmp_path):
    refused(tmp_path, [draw(tmp_path)], [pins_file(tmp_path), pins_file(tmp_path, "OTHER_X1")],
            "OTHER_X1: a pins file is given but no GDS holds the cell")


def test_gds_without_pins_file(tmp_path):
    refused(tmp_path, [draw(tmp_path), draw(tmp_path, "OTHER_X1")], [pins_file(tmp_path)],
            "OTHER_X1: no pins file was given")


def test_error_keeps_other_cells_out(tmp_path):
    gds = [draw(tmp_path, "GOOD_X1"), draw(tmp_path, "BAD_X1", boundary=False)]
    pins = [pins_file(tmp_path, "GOOD_X1"), pins_file(tmp_path, "BAD_X1")]
    refused(tmp_path, gds, pins, "BAD_X1: no prBoundary")


def test_command_line(tmp_path):
    gds = draw(tmp_path)
    pins = pins_file(tmp_path)
    out = tmp_path / "lef" / "bosk.lef"
    command = [sys.executable, str(SCRIPT), "--gds", str(gds), "--pins", str(pins), "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True, env=os.environ)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == EXPECTED

    out.unlink()
    bad = pins_file(tmp_path, text="{}")
    command[command.index(str(pins))] = str(bad)
    done = subprocess.run(command, capture_output=True, text=True, env=os.environ)
    assert done.returncode == 1
    assert "write_lef: error: PROBE_X1: pins file" in done.stderr
    assert not out.exists()
