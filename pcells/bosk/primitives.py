"""The five primitives as device lists. A cell recipe joins several into one core cell, so that the placer can
share diffusion between them."""

from .core import NMOS, PMOS
from .params import count, length_nm


class Sizes:
    """w, l and stack of one primitive, read from the kit's string form."""

    def __init__(self, wn="0.74u", wp="1.12u", l="0.13u", stack="1", fingers="1"):
        self.wn = length_nm("wn", wn)
        self.wp = length_nm("wp", wp)
        self.l = length_nm("l", l)
        self.stack = count("stack", stack, 1, 4)
        self.fingers = count("fingers", fingers, 1, 8)


def inv(prefix, a, y, sizes):
    return [
        (NMOS, f"{prefix}n", y, a, "VSS", sizes.wn, sizes.l, sizes.fingers, sizes.stack),
        (PMOS, f"{prefix}p", y, a, "VDD", sizes.wp, sizes.l, sizes.fingers, sizes.stack),
    ]


def clkinv(prefix, a, clock, clock_bar, y, sizes):
    """C2MOS stage: on while clock is high. The clocked devices sit next to the output."""
    return [
        (NMOS, f"{prefix}nc", y, clock, f"{prefix}xn", sizes.wn, sizes.l, 1, sizes.stack),
        (NMOS, f"{prefix}nd", f"{prefix}xn", a, "VSS", sizes.wn, sizes.l, 1, sizes.stack),
        (PMOS, f"{prefix}pc", y, clock_bar, f"{prefix}xp", sizes.wp, sizes.l, 1, sizes.stack),
        (PMOS, f"{prefix}pd", f"{prefix}xp", a, "VDD", sizes.wp, sizes.l, 1, sizes.stack),
    ]


def tristack(prefix, a, enable, enable_bar, z, sizes):
    """Tri-state stack, inverting, with the enable devices on the rail side."""
    return [
        (NMOS, f"{prefix}nd", z, a, f"{prefix}xn", sizes.wn, sizes.l, 1, sizes.stack),
        (NMOS, f"{prefix}ne", f"{prefix}xn", enable, "VSS", sizes.wn, sizes.l, 1, sizes.stack),
        (PMOS, f"{prefix}pd", z, a, f"{prefix}xp", sizes.wp, sizes.l, 1, sizes.stack),
        (PMOS, f"{prefix}pe", f"{prefix}xp", enable_bar, "VDD", sizes.wp, sizes.l, 1, sizes.stack),
    ]


def tgate(prefix, a, b, clock, clock_bar, sizes):
    """Transmission gate: conducts while clock is high."""
    return [
        (NMOS, f"{prefix}n", a, clock, b, sizes.wn, sizes.l, sizes.fingers, sizes.stack),
        (PMOS, f"{prefix}p", a, clock_bar, b, sizes.wp, sizes.l, sizes.fingers, sizes.stack),
    ]


def keeper(prefix, a, y, sizes):
    """Weak feedback inverter, drawn with a long gate."""
    return inv(prefix, a, y, sizes)
