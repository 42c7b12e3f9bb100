"""The five primitives as device lists. A cell recipe joins several into one core cell, so that the placer can
share diffusion between them."""

from . import core
from .core import NMOS, PMOS
from .params import GRID_NM, ParameterError, bare_number_hint, count, finger_count, length_nm, microns
from .template import load

# The core refuses the same bounds but does not report them through its API.
LONGEST_GATE_NM = 2000
MOST_STACK = 4
MOST_FINGERS = 8


class Limits:
    """Parameter ranges of a template: widths from the core, gate length, stack and finger count."""

    def __init__(self, template=None):
        template = template or load()
        self.width = {kind: core.width_limits(template, kind) for kind in (NMOS, PMOS)}
        self.least_length = core.rule("Gat_a")
        self.longest_length = LONGEST_GATE_NM

    def widest(self, kind):
        return self.width[kind][1] * MOST_FINGERS

    def describe(self, name):
        if name in ("wn", "wp"):
            kind = NMOS if name == "wn" else PMOS
            least, finger = self.width[kind]
            return f"{microns(least)} to {microns(self.widest(kind))} um, fingers of at most {microns(finger)} um"
        if name == "l":
            return f"{microns(self.least_length)} to {microns(self.longest_length)} um"
        if name == "stack":
            return f"1 to {MOST_STACK}"
        return f"auto or 1 to {MOST_FINGERS}"


def check_width(name, text, nm, kind, fingers, limits):
    least, finger = limits.width[kind]
    if nm < least:
        raise ParameterError(f"parameter {name}: {microns(nm)} um is below the least width {microns(least)} um")
    if nm > limits.widest(kind):
        raise ParameterError(f"parameter {name}: {microns(nm)} um is above the greatest width "
                             f"{microns(limits.widest(kind))} um ({MOST_FINGERS} fingers of {microns(finger)} um)"
                             + bare_number_hint(name, text))
    if fingers:
        # The core splits w on the 5 nm grid, the first fingers 5 nm wider where it does not divide evenly.
        steps = nm // GRID_NM
        narrow = steps // fingers * GRID_NM
        wide = narrow + (GRID_NM if steps % fingers else 0)
        if narrow < least:
            raise ParameterError(f"parameter {name}: {microns(nm)} um in {fingers} fingers gives fingers of "
                                 f"{microns(narrow)} um, below the least width {microns(least)} um")
        if wide > finger:
            raise ParameterError(f"parameter {name}: {microns(nm)} um in {fingers} fingers gives fingers of "
                                 f"{microns(wide)} um, above the widest finger {microns(finger)} um")


class Sizes:
    """wn, wp, l, stack and fingers of one primitive, read from the kit's string form and checked against the
    ranges of the template. fingers is 0 where the core chooses the count."""

    def __init__(self, wn="0.74u", wp="1.12u", l="0.13u", stack="1", fingers="", template=None):
        limits = Limits(template)
        self.stack = count("stack", stack, 1, MOST_STACK)
        self.fingers = finger_count("fingers", fingers, MOST_FINGERS)
        self.wn = length_nm("wn", wn)
        self.wp = length_nm("wp", wp)
        self.l = length_nm("l", l)
        if self.l < limits.least_length:
            raise ParameterError(f"parameter l: {microns(self.l)} um is below the least gate length "
                                 f"{microns(limits.least_length)} um")
        if self.l > limits.longest_length:
            raise ParameterError(f"parameter l: {microns(self.l)} um is above the longest gate length "
                                 f"{microns(limits.longest_length)} um" + bare_number_hint("l", l))
        check_width("wn", wn, self.wn, NMOS, self.fingers, limits)
        check_width("wp", wp, self.wp, PMOS, self.fingers, limits)


def off_path(cell, wn, wp, length, stack):
    """Sizes of a recipe's off-path devices, which a low-leakage variant draws longer or stacked. A length or
    stack outside the primitives' range is refused with the cell and the recipe parameter named."""
    limits = Limits()
    try:
        l = length_nm("off_path_length", length)
        if not limits.least_length <= l <= limits.longest_length:
            raise ParameterError(f"parameter off_path_length: {microns(l)} um is outside {limits.describe('l')}"
                                 + bare_number_hint("off_path_length", length))
        count("off_path_stack", stack, 1, MOST_STACK)
        return Sizes(wn=wn, wp=wp, l=length, stack=stack)
    except ParameterError as error:
        raise ParameterError(f"{cell}: {error}") from None


def inv(prefix, a, y, sizes):
    return [
        (NMOS, f"{prefix}n", y, a, "VSS", sizes.wn, sizes.l, sizes.fingers, sizes.stack),
        (PMOS, f"{prefix}p", y, a, "VDD", sizes.wp, sizes.l, sizes.fingers, sizes.stack),
    ]


def clkinv(prefix, a, clock, clock_bar, y, sizes):
    """C2MOS stage: on while clock is high. The clocked devices sit next to the output."""
    return [
        (NMOS, f"{prefix}nc", y, clock, f"{prefix}xn", sizes.wn, sizes.l, sizes.fingers, sizes.stack),
        (NMOS, f"{prefix}nd", f"{prefix}xn", a, "VSS", sizes.wn, sizes.l, sizes.fingers, sizes.stack),
        (PMOS, f"{prefix}pc", y, clock_bar, f"{prefix}xp", sizes.wp, sizes.l, sizes.fingers, sizes.stack),
        (PMOS, f"{prefix}pd", f"{prefix}xp", a, "VDD", sizes.wp, sizes.l, sizes.fingers, sizes.stack),
    ]


def tristack(prefix, a, enable, enable_bar, z, sizes):
    """Tri-state stack, inverting, with the enable devices on the rail side."""
    return [
        (NMOS, f"{prefix}nd", z, a, f"{prefix}xn", sizes.wn, sizes.l, sizes.fingers, sizes.stack),
        (NMOS, f"{prefix}ne", f"{prefix}xn", enable, "VSS", sizes.wn, sizes.l, sizes.fingers, sizes.stack),
        (PMOS, f"{prefix}pd", z, a, f"{prefix}xp", sizes.wp, sizes.l, sizes.fingers, sizes.stack),
        (PMOS, f"{prefix}pe", f"{prefix}xp", enable_bar, "VDD", sizes.wp, sizes.l, sizes.fingers, sizes.stack),
    ]


def tgate(prefix, a, b, clock, clock_bar, sizes):
    """Transmission gate: conducts while clock is high."""
    return [
        (NMOS, f"{prefix}n", a, clock, b, sizes.wn, sizes.l, sizes.fingers, sizes.stack),
        (PMOS, f"{prefix}p", a, clock_bar, b, sizes.wp, sizes.l, sizes.fingers, sizes.stack),
    ]


def keeper(prefix, a, y, sizes):
    """Bus holder: two weak inverters in a loop, A to Y and Y to A, drawn narrow and long."""
    return inv(f"{prefix}f", a, y, sizes) + inv(f"{prefix}b", y, a, sizes)


# Pins and default sizes of each primitive drawn alone
PINS = {
    "inv": ["A", "Y"],
    "clkinv": ["A", "CLK", "CLKB", "Y"],
    "tristack": ["A", "EN", "ENB", "Z"],
    "tgate": ["A", "B", "CLK", "CLKB"],
    "keeper": ["A", "Y"],
}

DEFAULTS = {name: {"wn": "0.74u", "wp": "1.12u", "l": "0.13u", "stack": "1", "fingers": ""} for name in PINS}
DEFAULTS["keeper"] = {"wn": "0.3u", "wp": "0.3u", "l": "1u", "stack": "1", "fingers": ""}


def devices(kind, sizes):
    if kind == "inv":
        return inv("m", "A", "Y", sizes)
    if kind == "clkinv":
        return clkinv("m", "A", "CLK", "CLKB", "Y", sizes)
    if kind == "tristack":
        return tristack("m", "A", "EN", "ENB", "Z", sizes)
    if kind == "tgate":
        return tgate("m", "A", "B", "CLK", "CLKB", sizes)
    if kind == "keeper":
        return keeper("m", "A", "Y", sizes)
    raise ParameterError(f"no primitive named {kind!r}; the primitives are {', '.join(PINS)}")
