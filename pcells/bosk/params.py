"""Parameters in the kit's string form, such as w = "0.74u"."""

import re

_NUMBER = re.compile(r"^\s*([0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)\s*(u|n|um|nm)?\s*$")


class ParameterError(ValueError):
    pass


def length_nm(name, text):
    """A length string in um ("0.74u", "0.74") or nm ("740n") as integer nm on the 5 nm grid."""
    if not isinstance(text, str):
        raise ParameterError(f"parameter {name}: expected a string such as '0.74u', got {text!r}")
    match = _NUMBER.match(text)
    if not match:
        raise ParameterError(f"parameter {name}: cannot read {text!r} as a length such as '0.74u'")
    value = float(match.group(1))
    unit = match.group(2) or "u"
    nm = value * (1000.0 if unit in ("u", "um") else 1.0)
    rounded = round(nm)
    if abs(nm - rounded) > 1e-6 or rounded % 5:
        raise ParameterError(f"parameter {name}: {text!r} is not on the 5 nm grid")
    if rounded <= 0:
        raise ParameterError(f"parameter {name}: {text!r} must be positive")
    return rounded


def count(name, text, low, high):
    if not isinstance(text, str) or not re.fullmatch(r"\s*[0-9]+\s*", text):
        raise ParameterError(f"parameter {name}: cannot read {text!r} as a whole number")
    value = int(text)
    if not low <= value <= high:
        raise ParameterError(f"parameter {name}: {value} is outside {low} to {high}")
    return value
