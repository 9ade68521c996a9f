# ==============================================================================
# units.py               parameter parser for both PCell hosts
# ==============================================================================

import math
import re

from . import tech

NUMBER = re.compile(r"^\s*([0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE]([+-]?[0-9]+))?\s*([a-zA-Z]*)\s*$")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3}


def _number(name, value):
    """(number, suffix) of a float, an int or a string such as '0.5u'."""
    if isinstance(value, bool):
        raise ValueError(f"{name}: expected a number, got {value!r}")
    if isinstance(value, (int, float)):
        return float(value), ""
    if not isinstance(value, str):
        raise ValueError(f"{name}: expected a number, got {value!r}")
    if not value.strip():
        raise ValueError(f"{name}: empty value")
    if value.strip().startswith("-"):
        raise ValueError(f"{name}: negative value '{value}'")
    match = NUMBER.match(value)
    if not match:
        raise ValueError(f"{name}: cannot read '{value}'")
    mantissa, exponent, suffix = match.groups()
    number = float(mantissa) * (10.0 ** int(exponent) if exponent else 1.0)
    return number, suffix


def length(name, value, low, high):
    """A length in um from a number or a string with suffix u or n, on the 5 nm grid, in [low, high]."""
    number, suffix = _number(name, value)
    if suffix == "m":
        raise ValueError(f"{name}: suffix 'm' means milli; use 'u' or 'n' in '{value}'")
    if suffix not in SCALE:
        raise ValueError(f"{name}: unknown suffix '{suffix}' in '{value}'")
    microns = number * SCALE[suffix]
    if not math.isfinite(microns):
        raise ValueError(f"{name}: not a finite value '{value}'")
    if microns < 0:
        raise ValueError(f"{name}: negative value '{value}'")
    steps = microns / tech.GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{name}: {microns:g} um is off the {tech.GRID} um grid")
    microns = round(steps) * tech.GRID
    if microns < low - 1e-9 or microns > high + 1e-9:
        raise ValueError(f"{name}: {microns:g} um is outside {low:g} to {high:g} um")
    return round(microns, 4)


def count(name, value, low, high):
    """A whole number in [low, high] from an int or a string such as '2'."""
    if isinstance(value, bool):
        raise ValueError(f"{name}: expected a whole number, got {value!r}")
    if isinstance(value, float):
        if not value.is_integer():
            raise ValueError(f"{name}: expected a whole number, got {value!r}")
        value = int(value)
    if isinstance(value, str):
        text = value.strip()
        if not text:
            raise ValueError(f"{name}: empty value")
        if text.startswith("-"):
            raise ValueError(f"{name}: negative value '{value}'")
        if not text.isdigit():
            raise ValueError(f"{name}: cannot read '{value}' as a whole number")
        value = int(text)
    if not isinstance(value, int):
        raise ValueError(f"{name}: expected a whole number, got {value!r}")
    if value < 0:
        raise ValueError(f"{name}: negative value '{value}'")
    if value < low or value > high:
        raise ValueError(f"{name}: {value} is outside {low} to {high}")
    return value


# ------------------------------------------------------------------------------
# Primitive parameters
# ------------------------------------------------------------------------------

def invstk(stack=1, wn=0.3, wp=0.5, l=0.13, nf=1):
    return {
        "stack": count("stack", stack, *tech.STACK_RANGE),
        "wn": length("wn", wn, *tech.WIDTH_RANGE),
        "wp": length("wp", wp, *tech.PMOS_WIDTH_RANGE),
        "l": length("l", l, *tech.LENGTH_RANGE),
        "nf": count("nf", nf, *tech.FINGER_RANGE),
    }


def tgate(wn=0.3, wp=0.5, l=0.13):
    return {
        "wn": length("wn", wn, *tech.WIDTH_RANGE),
        "wp": length("wp", wp, *tech.PMOS_WIDTH_RANGE),
        "l": length("l", l, *tech.LENGTH_RANGE),
    }


def tap(sites=1):
    return {"sites": count("sites", sites, *tech.SITE_RANGE)}
