"""EBUF_X8: Z = A while EN is high, else high impedance. A double-height cell."""

from bosk import primitives

NAME = "EBUF_X8"
PINS = ["A", "EN", "Z"]
TEMPLATE = "double"

# Each half holds four finger pairs of the output stack, so that every pair's inner node needs no contact.
PAIRS_PER_HALF = 4


def devices(off_path_length="0.13u", off_path_stack="1"):
    """Each half is a buffer of its own with its own data and enable inverters, so that only A, EN and Z cross the
    middle rail. The enable inverters are the off-path stages. Each drives only the P enable devices of its half,
    where the data inverter drives both data devices, so EN to Z is no slower than A to Z (benches/ebuf_enable)."""
    stack = primitives.Sizes(wn="0.74u", wp="1.12u")
    data = primitives.Sizes(wn="0.74u", wp="1.12u")
    enable = primitives.off_path(NAME, "0.74u", "1.12u", off_path_length, off_path_stack)

    out = []
    for half in range(2):
        devices = (primitives.inv(f"ia{half}", "A", f"AB{half}", data)
                   + primitives.inv(f"ie{half}", "EN", f"ENB{half}", enable))
        for pair in range(PAIRS_PER_HALF):
            devices += primitives.tristack(f"t{half}{pair}", f"AB{half}", "EN", f"ENB{half}", "Z", stack)
        out += [device + (half,) for device in devices]
    return out
