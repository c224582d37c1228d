"""Output noise shares of the channel's devices."""

import argparse
import math
import re
import sys
from pathlib import Path

from kisaro.spice import NUMBER

SUM_TOLERANCE = 1e-3
BENCH_INSTANCE = "xdut"
# A name may hold spaces (the parts of an OSDI device are named by its
# Verilog-A source), and a value may be nan or inf, which read_summary rejects
# with its own message.
SUMMARY_LINE = re.compile(
    rf"(?P<kind>[io])noise_total(?:[._](?P<name>\S(?:[^=]*\S)?))?\s*=\s*"
    rf"(?P<value>{NUMBER.pattern}|[-+]?nan|[-+]?inf)",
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
    """Read ngspice's integrated noise plot: the output total and the output and input vectors.

    Each vector name maps to its values in file order, because an OSDI device
    may name two of its sources alike.
    """
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SharesError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SharesError(f"{path}: cannot be read ({error})") from None

    total = None
    outputs = {}
    inputs = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped.lower().startswith(("onoise_total", "inoise_total")):
            continue
        match = SUMMARY_LINE.fullmatch(stripped)
        if not match:
            raise SharesError(f"{path}:{number}: unparsed summary line {stripped!r}")
        value = float(match["value"])
        if not math.isfinite(value) or value < 0:
            raise SharesError(f"{path}:{number}: noise of {value} is not a finite rms value")
        output = match["kind"].lower() == "o"
        name = match["name"]
        if name is None:
            if not output:
                continue
            if total is not None:
                raise SharesError(f"{path}:{number}: a second total; the file holds two summaries")
            total = value
            continue
        vectors = outputs if output else inputs
        vectors.setdefault(name.lower(), []).append(value)

    if total is None:
        raise SharesError(f"{path}: no noise summary (no onoise_total line)")
    if total == 0:
        raise SharesError(f"{path}: the total output noise is zero")
    return total, outputs, inputs


# Elements

def owner(name, names):
    """The element a vector is a part of, or None for an element's own total.

    ngspice names a part by appending .id, _thermal, _body thermal noise, ...
    to its element, so the shortest such prefix among the vectors is the element.
    """
    for i, character in enumerate(name):
        if character in "._" and name[:i] in names:
            return name[:i]
    return None


def is_osdi(element):
    return element[0] == "n"


def split_elements(outputs):
    """Group the output vectors by element: its own totals and its parts' values."""
    names = set(outputs)
    elements = {}
    for name, values in outputs.items():
        element = owner(name, names)
        if element is None:
            elements.setdefault(name, ([], []))[0].extend(values)
        else:
            elements.setdefault(element, ([], []))[1].extend(values)
    return elements


def input_parts(element, inputs):
    return [
        value
        for name, values in inputs.items()
        if name.startswith(element) and len(name) > len(element) and name[len(element)] in "._"
        for value in values
    ]


def element_power(element, totals, parts, inputs):
    """Output noise power of one element, from its own total or from its parts."""
    if any(character.isspace() for character in element):
        raise SharesError(f"{element!r} is a noise part without its element's own total")
    if is_osdi(element) and not parts:
        raise SharesError(
            f"{element} is an OSDI element without parts; ngspice prints every source of an"
            " OSDI device and then its total, so this is a part without its element's total"
        )
    if len(totals) > 1:
        raise SharesError(f"{element} is given twice")
    total = totals[0]
    if not parts:
        return total * total

    # Add up every value of a part given twice, because PSP 103 names its
    # channel and its edge flicker noise both "flicker".
    added = sum(rms * rms for rms in parts)
    agrees = abs(total * total - added) <= SUM_TOLERANCE * added
    if not is_osdi(element):
        if not agrees:
            raise SharesError(
                f"{element}: its own total of {total:.6e} V disagrees with its parts,"
                f" {math.sqrt(added):.6e} V in quadrature"
            )
        return total * total

    # Take the parts of an OSDI element. ngspice 45 keeps the element's output
    # total in the same slot as the input noise of its first source, so that
    # line adds this input noise and prints the same number as the source's
    # inoise_total line. Any other disagreement is unexplained.
    aliased = total * total > added and total in input_parts(element, inputs)
    if not (agrees or aliased):
        raise SharesError(
            f"{element}: its own total of {total:.6e} V disagrees with its parts,"
            f" {math.sqrt(added):.6e} V in quadrature, and is not the input noise of one of"
            " its sources"
        )
    return added


# Devices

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


def noise_shares(total, outputs, inputs):
    """Share of the total output noise power of each schematic device, greatest first, in %."""
    powers = {}
    for element, (totals, parts) in split_elements(outputs).items():
        power = element_power(element, totals, parts, inputs)
        device = schematic_device(element)
        powers[device] = powers.get(device, 0.0) + power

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
        total, outputs, inputs = read_summary(arguments.file)
        progress(f"read {len(outputs)} output noise vectors from {arguments.file}")
        shares = noise_shares(total, outputs, inputs)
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
