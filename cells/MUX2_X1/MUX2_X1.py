"""MUX2_X1: X = S ? A1 : A0, through an input inverter, a transmission gate and the output inverter."""

from bosk import primitives

NAME = "MUX2_X1"
PINS = ["A0", "A1", "S", "X"]


def devices(off_path_length="0.13u", off_path_stack="1"):
    """The select inverter is the off-path stage: it only sets which transmission gate conducts."""
    inputs = primitives.Sizes(wn="0.55u", wp="0.84u")
    select = primitives.off_path(NAME, "0.55u", "0.84u", off_path_length, off_path_stack)
    passing = primitives.Sizes(wn="0.74u", wp="1.0u")
    output = primitives.Sizes(wn="0.74u", wp="1.12u")
    return (primitives.inv("i0", "A0", "A0B", inputs) + primitives.inv("i1", "A1", "A1B", inputs)
            + primitives.inv("is", "S", "SB", select)
            + primitives.tgate("g0", "A0B", "XB", "SB", "S", passing)
            + primitives.tgate("g1", "A1B", "XB", "S", "SB", passing)
            + primitives.inv("o", "XB", "X", output))
