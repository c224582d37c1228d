"""Engineering values on the command line."""

import math
import re

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3,
            "meg": 1e6}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)([a-zA-Z]*)")


def parse(text, unit, name):
    """A value such as 2p, 2pF, 42u or 200e-9 in the given unit; an error names the option."""
    match = VALUE.fullmatch(str(text).strip())
    if not match or match.group(3) not in ("", unit):
        raise ValueError(f"{name}: cannot read {text!r} as a value in {unit}")
    value = float(match.group(1)) * PREFIXES[match.group(2)]
    if not math.isfinite(value):
        raise ValueError(f"{name}: {text!r} is not finite")
    return value


def positive(text, unit, name):
    value = parse(text, unit, name)
    if not value > 0:
        raise ValueError(f"{name} must be positive, not {text}")
    return value
