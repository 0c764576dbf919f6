"""Numbers with SPICE scale suffixes, read and written."""

import math
import re

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)


class ValueFormatError(ValueError):
    pass


def parse(field, text):
    """'0.964p' -> 9.64e-13; SPICE suffixes, case-insensitive, so 'M' is milli and 'meg' is mega."""
    if isinstance(text, bool):
        raise ValueFormatError(f"{field}: expected a number, found {text!r}")
    if isinstance(text, (int, float)):
        value = float(text)
    else:
        match = NUMBER.match(str(text).strip())
        if not match:
            raise ValueFormatError(f"{field}: expected a number with an optional SPICE suffix, found {text!r}")
        value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueFormatError(f"{field}: expected a finite number, found {text!r}")
    return value


def engineering(value, digits=5):
    """A value with its exponent a multiple of 3: 9.2494e-3, 848.00e-15."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    exponent = int(math.floor(math.log10(abs(value)) / 3) * 3)
    mantissa = value / 10**exponent
    text = f"{mantissa:.{digits - 1 - int(math.floor(math.log10(abs(mantissa))))}f}"
    if abs(float(text)) >= 1000:
        exponent += 3
        mantissa = value / 10**exponent
        text = f"{mantissa:.{digits - 1}f}"
    return text if exponent == 0 else f"{text}e{exponent}"
