import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "pcells" / "python"))

from bosk import core, template  # noqa: E402


@pytest.fixture(scope="session")
def tmpl():
    return template.load()


def make_cell(name, devices, pins, tmpl):
    cell = core.Cell(name, tmpl)
    for device in devices:
        cell.add_device(*device)
    for pin in pins:
        cell.add_pin(pin)
    return cell


def recipe_template(r):
    """The template that a recipe names, single-height unless it says otherwise."""
    return template.load(ROOT / "templates" / f"{getattr(r, 'TEMPLATE', 'single')}.json")


def load_module(name, path):
    """A script of the project loaded as a module, for tests of its functions."""
    import importlib.util

    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def recipe(name):
    return load_module(name, ROOT / "cells" / name / f"{name}.py")
