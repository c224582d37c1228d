"""Output noise shares of the channel's devices."""

import argparse
import math
import re
import sys
from pathlib import Path

from kisaro.spice import NUMBER

SUM_TOLERANCE = 1e-3
BENCH_INSTANCE = "xdut"
# A value may also be nan or inf, which read_summary rejects with its own message
SUMMARY_LINE = re.compile(
    rf"onoise_total(?:[._](?P<name>\S+))?\s*=\s*(?P<value>{NUMBER.pattern}|[-+]?nan|[-+]?inf)",
    re.IGNORECASE,
)
FIGURE_NAME = re.compile(r"[a-z0-9_]+")

# The kit wraps its devices in subcircuit instances named x0, x1, ..., and
# the extractor numbers every device the same way, so such names never name
# a schematic device.
NUMBERED_INSTANCE = re.compile(r"x\d+")


class SharesError(Exception):
    """A noise summary that cannot be read or does not add up."""


# Summary

def read_summary(path):
    """Read ngspice's integrated noise plot: the total and every vector of it, rms volts."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SharesError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SharesError(f"{path}: cannot be read ({error})") from None

    total = None
    vectors = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped.lower().startswith("onoise_total"):
            continue
        match = SUMMARY_LINE.fullmatch(stripped)
        if not match:
            raise SharesError(f"{path}:{number}: unparsed summary line {stripped!r}")
        value = float(match["value"])
        if not math.isfinite(value) or value < 0:
            raise SharesError(f"{path}:{number}: noise of {value} is not a finite rms value")
        name = match["name"]
        if name is None:
            if total is not None:
                raise SharesError(f"{path}:{number}: a second total; the file holds two summaries")
            total = value
            continue
        name = name.lower()
        if name in vectors:
            raise SharesError(f"{path}:{number}: {name} is given twice")
        vectors[name] = value

    if total is None:
        raise SharesError(f"{path}: no noise summary (no onoise_total line)")
    if total == 0:
        raise SharesError(f"{path}: the total output noise is zero")
    return total, vectors


# Devices

def device_totals(vectors):
    """Keep each element's own total; ngspice names its parts by appending .id, _thermal, ..."""
    totals = {}
    for name, value in vectors.items():
        prefixes = (name[:i] for i, character in enumerate(name) if character in "._")
        if not any(prefix in vectors for prefix in prefixes):
            totals[name] = value
    return totals


def schematic_device(element):
    """Name the schematic device of an ngspice element by its instance path below the bench."""
    if "." not in element:
        return element

    letter, *path, leaf = element.split(".")
    if len(letter) != 1 or not letter.isalpha() or not leaf or not all(path):
        raise SharesError(f"element name {element!r} is not a hierarchical ngspice name")

    # drop the kit's wrappers and the bench's instance
    while path and NUMBERED_INSTANCE.fullmatch(path[-1]):
        path.pop()
    if path and path[0] == BENCH_INSTANCE:
        path = path[1:]
    if not path:
        raise SharesError(
            f"{element} names no schematic device; an extracted netlist renumbers its devices,"
            " so run the bench on the schematic (signoff sim --schematic)"
        )
    return ".".join(path)


def noise_shares(total, vectors):
    """Share of the total output noise power of each schematic device, greatest first, in %."""
    powers = {}
    for element, rms in device_totals(vectors).items():
        device = schematic_device(element)
        powers[device] = powers.get(device, 0.0) + rms * rms

    total_power = total * total
    added = sum(powers.values())
    if abs(added - total_power) > SUM_TOLERANCE * total_power:
        raise SharesError(
            f"the devices add up to {100 * added / total_power:.3f} % of the total output noise"
            f" power, more than {100 * SUM_TOLERANCE:g} % away from it"
        )
    shares = [(device, 100 * power / total_power) for device, power in powers.items()]
    return sorted(shares, key=lambda item: (-item[1], item[0]))


def figure_name(device):
    name = device.replace(".", "_") + "_pct"
    if not FIGURE_NAME.fullmatch(name):
        raise SharesError(f"device {device!r} gives no figure name of letters, digits and _")
    return name


# Command line

class Parser(argparse.ArgumentParser):
    # Raise instead of exiting with code 2, so that every failure exits with 1.
    def error(self, message):
        raise SharesError(message)


def progress(message):
    print(f"* {message}")


def main(argv=None):
    parser = Parser(
        prog="python3 -m kisaro.bench.shares",
        description="Share of each device in the integrated output noise of an ngspice summary.",
    )
    parser.add_argument("file", help="print of ngspice's integrated noise plot, or a log holding one")
    try:
        arguments = parser.parse_args(argv)
        total, vectors = read_summary(arguments.file)
        progress(f"read {len(vectors)} noise vectors from {arguments.file}")
        shares = noise_shares(total, vectors)
        names = [figure_name(device) for device, _ in shares]
        if len(set(names)) != len(names):
            raise SharesError("two devices give the same figure name")
    except SharesError as error:
        print(f"kisaro.bench.shares: error: {error}", file=sys.stderr)
        return 1

    progress(f"{len(shares)} devices, greatest share first")
    for name, (_, share) in zip(names, shares):
        print(f"{name} = {share:.3f}")
    print(f"onoise_total_uv = {total * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
