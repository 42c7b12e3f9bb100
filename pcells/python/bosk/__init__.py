"""BOSK primitives as a KLayout PCell library named BOSK.

Each PCell reads its parameters as the kit does, has the core place and route the primitive, and draws the shapes
that come back. A variant that cannot be drawn holds only its error message, as a text on the marker layer, so that
a layout holding it can still be written and read back."""

import klayout.db as db

from . import core, primitives
from . import draw as drawing
from .params import ParameterError

LIBRARY = "BOSK"

# prBoundary.label of the kit's layer table, from which no mask is made and which no DRC or LVS deck of the kit reads
MARKER_LAYER = (189, 1)

# GDS limits a string to 512 characters.
MARKER_TEXT_LIMIT = 500

DESCRIPTIONS = {"wn": "NMOS width", "wp": "PMOS width", "l": "Gate length", "stack": "Series devices",
                "fingers": "Fingers"}


def generate(kind, wn, wp, l, stack, fingers, template=None):
    """A placed and routed core cell of one primitive from parameter strings, as the PCells draw it."""
    sizes = primitives.Sizes(wn, wp, l, stack, fingers, template)
    return drawing.build(kind, primitives.devices(kind, sizes), primitives.PINS[kind], template)


def draw_marker(layout, target, message):
    target.clear_shapes()
    text = message if len(message) <= MARKER_TEXT_LIMIT else message[:MARKER_TEXT_LIMIT - 3] + "..."
    target.shapes(layout.layer(*MARKER_LAYER)).insert(db.Text(text, db.Trans()))


def ranges():
    """Parameter descriptions with their ranges, or with the reason the core cannot give them."""
    try:
        limits = primitives.Limits()
    except (core.BoskError, OSError) as error:
        return {name: f"{text} (range unknown: {error})" for name, text in DESCRIPTIONS.items()}
    return {name: f"{text}, {limits.describe(name)}" for name, text in DESCRIPTIONS.items()}


class Primitive(db.PCellDeclarationHelper):
    def __init__(self, kind, descriptions):
        super().__init__()
        self.kind = kind
        defaults = primitives.DEFAULTS[kind]
        for name in ("wn", "wp", "l", "stack", "fingers"):
            self.param(name, self.TypeString, descriptions[name], default=defaults[name])

    def display_text_impl(self):
        fingers = self.fingers or "auto"
        return f"{self.kind}(wn={self.wn}, wp={self.wp}, l={self.l}, stack={self.stack}, fingers={fingers})"

    def produce_impl(self):
        # KLayout names a variant whose produce raised with an empty name, and such a layout cannot be read back.
        # So produce never raises, and a failed variant holds its message instead of the primitive.
        try:
            cell = generate(self.kind, self.wn, self.wp, self.l, self.stack, self.fingers)
            drawing.draw(self.layout, self.cell, cell)
        except (ParameterError, core.BoskError) as error:
            draw_marker(self.layout, self.cell, f"BOSK {self.kind}: {error}")
        except Exception as error:  # noqa: BLE001
            draw_marker(self.layout, self.cell, f"BOSK {self.kind}: {type(error).__name__}: {error}")


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "BOSK transmission-gate and clocked tri-state primitives"
        self.layout().dbu = 0.001
        descriptions = ranges()
        for kind in primitives.PINS:
            self.layout().register_pcell(kind, Primitive(kind, descriptions))
        self.register(LIBRARY)


_library = None


def register():
    """The BOSK library, registered with KLayout on the first call and returned as it is on later ones."""
    global _library
    if _library is None:
        _library = Library()
    return _library
