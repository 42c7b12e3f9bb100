# First session of the package test. Places every BOSK primitive and saves the layout (-rd gds=FILE -rd result=FILE).
import json

import klayout.db as db

import bosk

PRIMITIVES = ["inv", "clkinv", "tristack", "tgate", "keeper"]

library = db.Library.library_by_name("BOSK")
if library is None:
    raise RuntimeError("place_all.py: no library named BOSK; the autorun macro did not register it")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("TOP")
cells = {}
x = 0
for name in PRIMITIVES:
    cell = layout.create_cell(name, "BOSK", {})
    if cell is None:
        raise RuntimeError(f"place_all.py: library BOSK has no PCell {name}")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x, 0))))
    cells[name] = {"width": cell.bbox().width(), "title": cell.display_title()}
    x += cell.bbox().width() + 2000
layout.write(gds)  # noqa: F821 (set by -rd)

placed = {
    "cells": cells,
    "libraries": db.Library.library_names(),
    "register_returns_the_registered_library": bosk.register().id() == library.id(),
}
with open(result, "w") as handle:  # noqa: F821 (set by -rd)
    json.dump(placed, handle)
