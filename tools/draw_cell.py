# Draws one cell through the BOSK PCell library; run as
# klayout -zz -rd cell=NAME -rd out=FILE [-rd parameters=JSON] -r tools/draw_cell.py
# KLayout swallows SystemExit with status 0, so failures are raised as RuntimeError.
import importlib.util
import json
import sys
import time
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "pcells" / "python"))

import bosk  # noqa: E402
from bosk import draw, template  # noqa: E402

library = bosk.register()

name = globals().get("cell")
target = globals().get("out")
if not name or not target:
    raise RuntimeError("draw_cell.py needs -rd cell=NAME -rd out=FILE")

recipe_path = root / "cells" / name / f"{name}.py"
spec = importlib.util.spec_from_file_location(name, recipe_path)
if spec is None or not recipe_path.is_file():
    raise RuntimeError(f"draw_cell.py: no recipe {recipe_path}")
recipe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(recipe)

# recipe parameters other than the defaults, as a JSON object
text = globals().get("parameters") or "{}"
try:
    parameters = json.loads(text)
except json.JSONDecodeError as error:
    raise RuntimeError(f"draw_cell.py: {name}: parameters {text!r} are no JSON object: {error}") from None
if not isinstance(parameters, dict):
    raise RuntimeError(f"draw_cell.py: {name}: parameters {text!r} are no JSON object")

start = time.perf_counter()
try:
    shape = getattr(recipe, "TEMPLATE", "single")
    result = draw.write_gds(target, recipe.NAME, recipe.devices(**parameters), recipe.PINS,
                            template.load(root / "templates" / f"{shape}.json"))
except Exception as error:  # noqa: BLE001
    raise RuntimeError(f"draw_cell.py: {name}: {error}") from None
seconds = time.perf_counter() - start
info = result.info()
print(f"{name}: {info.columns} columns, {info.metal2_wires} Metal2 wires, {info.width / 1000:.2f} x {info.height / 1000:.2f} um, {seconds * 1000:.1f} ms")
