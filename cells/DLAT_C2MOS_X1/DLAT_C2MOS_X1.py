"""DLAT_C2MOS_X1: Q follows D while GATE is high and holds while it is low."""

from bosk import primitives

NAME = "DLAT_C2MOS_X1"
PINS = ["D", "GATE", "Q"]


def devices(off_path_length="0.13u", off_path_stack="1"):
    """The hold loop is the off-path part: the inverter from the storage node and the clocked feedback stage.
    The input stage conducts while GATE is high, the feedback stage while it is low, so no write is ratioed."""
    clock = primitives.Sizes(wn="0.55u", wp="0.84u")
    data = primitives.Sizes(wn="0.74u", wp="1.0u")
    loop = primitives.off_path(NAME, "0.42u", "0.42u", off_path_length, off_path_stack)
    output = primitives.Sizes(wn="0.74u", wp="1.12u")
    return (primitives.inv("ig", "GATE", "GB", clock)
            + primitives.clkinv("d", "D", "GATE", "GB", "M", data)
            + primitives.inv("l", "M", "MB", loop)
            + primitives.clkinv("f", "MB", "GB", "GATE", "M", loop)
            + primitives.inv("o", "M", "Q", output))
