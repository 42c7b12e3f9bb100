"""Turns a recipe into a core cell and draws its shapes into a KLayout layout."""

import klayout.db as db

from . import core
from .template import load

LAYERS = {
    core.LAYER_ACTIV: (1, 0), core.LAYER_GATPOLY: (5, 0), core.LAYER_CONT: (6, 0), core.LAYER_METAL1: (8, 0),
    core.LAYER_METAL1_PIN: (8, 2), core.LAYER_METAL1_TEXT: (8, 25), core.LAYER_VIA1: (19, 0),
    core.LAYER_METAL2: (10, 0), core.LAYER_PSD: (14, 0), core.LAYER_NWELL: (31, 0), core.LAYER_BOUNDARY: (189, 4),
}


def build(name, devices, pins, template=None):
    """A placed and routed core cell from device tuples (type, name, drain, gate, source, w, l, fingers, stack)."""
    cell = core.Cell(name, template or load())
    for device in devices:
        cell.add_device(*device)
    for pin in pins:
        cell.add_pin(pin)
    cell.generate()
    return cell


def draw(layout, target, cell):
    """Draw the core cell's shapes into a KLayout cell, merged per layer, in database units of 1 nm."""
    if abs(layout.dbu - 0.001) > 1e-12:
        raise core.BoskError(1, f"layout database unit is {layout.dbu} um; BOSK draws in 0.001 um")
    regions = {}
    for shape in cell.shapes():
        if shape.layer == core.LAYER_METAL1_TEXT:
            index = layout.layer(*LAYERS[shape.layer])
            target.shapes(index).insert(db.Text(shape.text.decode(), db.Trans(db.Vector(shape.x0, shape.y0))))
            continue
        regions.setdefault(shape.layer, db.Region()).insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
    for layer in sorted(regions):
        index = layout.layer(*LAYERS[layer])
        region = regions[layer]
        if layer not in (core.LAYER_METAL1_PIN, core.LAYER_BOUNDARY):
            region = region.merged()
        target.shapes(index).insert(region)


def write_gds(path, name, devices, pins, template=None):
    cell = build(name, devices, pins, template)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    draw(layout, top, cell)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return cell
