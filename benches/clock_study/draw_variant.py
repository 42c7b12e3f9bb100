"""Draws DFF_TGMS_X1 with CLK and one local clock inverter as the cell DFF_TGMS_X1_CLK1 for the clock study."""

import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "pcells" / "python"))

from bosk import draw  # noqa: E402

NAME = "DFF_TGMS_X1_CLK1"


def recipe():
    path = ROOT / "cells" / "DFF_TGMS_X1" / "DFF_TGMS_X1.py"
    spec = importlib.util.spec_from_file_location("DFF_TGMS_X1", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "clock_study" / "gds" / f"{NAME}.gds"))
    args = parser.parse_args()
    module = recipe()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    cell = draw.write_gds(str(out), NAME, module.devices(clock_inverters=1), module.PINS)
    info = cell.info()
    print(f"{NAME}: {info.columns} sites, {info.metal2_wires} Metal2 wires, "
          f"{info.width / 1000:.2f} x {info.height / 1000:.2f} um, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
