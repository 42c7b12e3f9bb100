"""TINV_X1: Z = !A while EN is high, else high impedance."""

from bosk import primitives

NAME = "TINV_X1"
PINS = ["A", "EN", "Z"]


def devices():
    enable = primitives.Sizes(wn="0.42u", wp="0.64u")
    stack = primitives.Sizes(wn="0.74u", wp="1.12u")
    return primitives.inv("ie", "EN", "ENB", enable) + primitives.tristack("t", "A", "EN", "ENB", "Z", stack)
