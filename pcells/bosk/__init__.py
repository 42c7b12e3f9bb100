"""BOSK primitives as a KLayout PCell library named BOSK."""

import klayout.db as db

from . import core, primitives
from . import draw as drawing
from .params import ParameterError


class _Primitive(db.PCellDeclarationHelper):
    kind = None

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeString, "NMOS width", default="0.74u")
        self.param("wp", self.TypeString, "PMOS width", default="1.12u")
        self.param("l", self.TypeString, "Gate length", default="0.13u")
        self.param("stack", self.TypeString, "Series devices", default="1")

    def display_text_impl(self):
        return f"{self.kind}(wn={self.wn}, wp={self.wp}, l={self.l}, stack={self.stack})"

    def devices(self, sizes):
        raise NotImplementedError

    def pins(self):
        raise NotImplementedError

    def produce_impl(self):
        try:
            sizes = primitives.Sizes(self.wn, self.wp, self.l, self.stack)
        except ParameterError as error:
            raise RuntimeError(str(error)) from None
        cell = drawing.build(self.kind, self.devices(sizes), self.pins())
        drawing.draw(self.layout, self.cell, cell)


class Inv(_Primitive):
    kind = "inv"

    def devices(self, sizes):
        return primitives.inv("m", "A", "Y", sizes)

    def pins(self):
        return ["A", "Y"]


class ClkInv(_Primitive):
    kind = "clkinv"

    def devices(self, sizes):
        return primitives.clkinv("m", "A", "CLK", "CLKB", "Y", sizes)

    def pins(self):
        return ["A", "CLK", "CLKB", "Y"]


class TriStack(_Primitive):
    kind = "tristack"

    def devices(self, sizes):
        return primitives.tristack("m", "A", "EN", "ENB", "Z", sizes)

    def pins(self):
        return ["A", "EN", "ENB", "Z"]


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "BOSK transmission-gate and clocked tri-state primitives"
        self.layout().dbu = 0.001
        self.layout().register_pcell("inv", Inv())
        self.layout().register_pcell("clkinv", ClkInv())
        self.layout().register_pcell("tristack", TriStack())
        self.register("BOSK")


def register():
    return Library()
