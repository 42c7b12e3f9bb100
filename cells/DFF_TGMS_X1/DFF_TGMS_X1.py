"""DFF_TGMS_X1: transmission-gate master-slave flip-flop, Q takes D on the rising edge of CLK."""

from bosk import primitives
from bosk.params import ParameterError

NAME = "DFF_TGMS_X1"
PINS = ["D", "CLK", "Q"]


def devices(off_path_length="0.13u", off_path_stack="1", clock_inverters=2):
    """The two C2MOS feedback stages are the off-path devices. With two local clock inverters the transmission
    gates see CLKB and CLKI, both made in the cell; with one they see CLK itself and CLKB."""
    if clock_inverters not in (1, 2):
        raise ParameterError(f"{NAME}: parameter clock_inverters: {clock_inverters!r} is neither 1 nor 2")
    clock = primitives.Sizes(wn="0.74u", wp="1.12u")
    small = primitives.Sizes(wn="0.42u", wp="0.64u")
    full = primitives.Sizes(wn="0.74u", wp="1.12u")
    hold = primitives.off_path(NAME, "0.42u", "0.42u", off_path_length, off_path_stack)

    out = primitives.inv("cb", "CLK", "CLKB", clock)
    true_clock = "CLK"
    if clock_inverters == 2:
        out += primitives.inv("ci", "CLKB", "CLKI", clock)
        true_clock = "CLKI"
    return (out
            + primitives.inv("id", "D", "DB", small)
            + primitives.tgate("gm", "DB", "MA", "CLKB", true_clock, small)
            + primitives.clkinv("fm", "MB", true_clock, "CLKB", "MA", hold)
            + primitives.inv("im", "MA", "MB", full)
            + primitives.tgate("gs", "MB", "SA", true_clock, "CLKB", full)
            + primitives.clkinv("fs", "SB", "CLKB", true_clock, "SA", hold)
            + primitives.inv("is", "SA", "SB", small)
            + primitives.inv("o", "SB", "Q", full))
