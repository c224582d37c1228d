#!/usr/bin/env python3
"""xschem views of the csa_shaper cells."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
XSCHEM_VERSION = "3.4.7"
KIT_PREFIX = "sky130_fd_pr__"
SUPPLY_PORTS = ("vdd", "vss")
PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
COLUMNS = 6
PORT_PITCH = 40
PIN_PITCH = 40
BOX_HALF_WIDTH = 80
STUB = 20

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
WORD = re.compile(r"[^\s{]+")
TOKEN = re.compile(r'([^\s=]+)=("(?:[^"\\]|\\.)*"|[^\s"]*)|\S')


class SourceError(Exception):
    """A cell source the generator cannot turn into schematics."""


@dataclass
class Pin:
    name: str
    x: float
    y: float
    direction: str


@dataclass
class Symbol:
    path: str
    pins: list
    template: str
    kind: str


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict
    line: int


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)


# Source parsing

def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SourceError(f"line {number}: continuation without a statement")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def parse_device(number, tokens):
    name = tokens[0]
    params = {}
    words = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not NUMBER.match(value):
                raise SourceError(f"line {number}: bad parameter {token!r} on {name}")
            params[key] = value
        elif params:
            raise SourceError(f"line {number}: {token!r} after the parameters of {name}")
        else:
            words.append(token)
    if len(words) < 2:
        raise SourceError(f"line {number}: {name} has no nets or no model")
    return Device(name, words[:-1], words[-1], params, number)


def parse_cells(text):
    cells = {}
    cell = None
    for number, line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise SourceError(f"line {number}: .subckt inside {cell.name}")
            if len(tokens) < 3 or any("=" in token for token in tokens[1:]):
                raise SourceError(f"line {number}: .subckt needs a name and plain ports")
            if tokens[1] in cells:
                raise SourceError(f"line {number}: {tokens[1]} is defined twice")
            cell = Cell(tokens[1], tokens[2:])
        elif keyword == ".ends":
            if cell is None:
                raise SourceError(f"line {number}: .ends without .subckt")
            if not cell.devices:
                raise SourceError(f"line {number}: {cell.name} holds no devices")
            cells[cell.name] = cell
            cell = None
        elif keyword == ".end":
            break
        elif keyword.startswith("x") and cell is not None:
            device = parse_device(number, tokens)
            if any(device.name == other.name for other in cell.devices):
                raise SourceError(f"line {number}: {device.name} appears twice in {cell.name}")
            cell.devices.append(device)
        else:
            raise SourceError(f"line {number}: unexpected statement {tokens[0]!r}")
    if cell is not None:
        raise SourceError(f"{cell.name} has no .ends")
    if not cells:
        raise SourceError("no subcircuits found")
    return cells


# Kit symbols

def read_braced(text, index):
    body = []
    index += 1
    while index < len(text) and text[index] != "}":
        if text[index] == "\\":
            index += 1
        body.append(text[index:index + 1])
        index += 1
    if index >= len(text):
        raise SourceError("unterminated field in symbol")
    return "".join(body), index + 1


def records(text):
    """Yield the fields of every xschem record, braced fields unescaped."""
    index = 0
    while index < len(text):
        fields = []
        while index < len(text) and text[index] != "\n":
            if text[index] in " \t\r":
                index += 1
            elif text[index] == "{":
                body, index = read_braced(text, index)
                fields.append(body)
            else:
                word = WORD.match(text, index)[0]
                fields.append(word)
                index += len(word)
        index += 1
        if fields:
            yield fields


def unquote(value):
    if len(value) >= 2 and value[0] == value[-1] == '"':
        return re.sub(r"\\(.)", r"\1", value[1:-1])
    return value


def properties(text):
    return {match[1]: unquote(match[2]) for match in TOKEN.finditer(text) if match[1]}


def read_symbol(kit, path):
    file = kit / path
    try:
        text = file.read_text()
    except OSError as error:
        raise SourceError(f"cannot read kit symbol {file}: {error.strerror}") from None
    pins = []
    attributes = {}
    for fields in records(text):
        if fields[0] == "K":
            attributes = properties(fields[1])
        elif fields[0] == "B" and fields[1] == "5":
            x1, y1, x2, y2 = (float(value) for value in fields[2:6])
            pin = properties(fields[6])
            pins.append(Pin(pin["name"], (x1 + x2) / 2, (y1 + y2) / 2, pin.get("dir", "inout")))
    if "template" not in attributes or not pins:
        raise SourceError(f"kit symbol {file} has no template or no pins")
    return Symbol(path, pins, attributes["template"], attributes.get("type", ""))


def kit_symbol(kit, model, cache):
    if not model.startswith(KIT_PREFIX):
        return None
    if model not in cache:
        cache[model] = read_symbol(kit, f"sky130_fd_pr/{model[len(KIT_PREFIX):]}.sym")
    return cache[model]


# Instance properties

def instance_properties(symbol, device):
    text = symbol.template
    prefix = properties(text).get("spiceprefix", "")
    if not device.name.upper().startswith(prefix.upper()) or len(device.name) == len(prefix):
        raise SourceError(f"line {device.line}: {device.name} does not start with {prefix!r}")

    # Drop the prefix that xschem puts back in front of the name
    values = dict(device.params)
    values["name"] = device.name[len(prefix):]
    spans = {}
    for match in TOKEN.finditer(text):
        if match[1] in values:
            spans[match[1]] = match.span(2)
    missing = sorted(set(values) - set(spans))
    if missing:
        raise SourceError(
            f"line {device.line}: {device.name} sets {', '.join(missing)}, "
            f"which {symbol.path} does not know")
    for key, (start, end) in sorted(spans.items(), key=lambda item: -item[1][0]):
        text = text[:start] + values[key] + text[end:]
    return text


# Cell symbols

def port_directions(cells, kit, cache):
    directions = {}

    def channel_nets(cell):
        nets = set()
        for device in cell.devices:
            symbol = kit_symbol(kit, device.model, cache)
            if symbol is None:
                child = cells[device.model]
                nets.update(net for net, port in zip(device.nets, child.ports)
                            if resolve(child)[port] == "out")
            elif symbol.kind in ("nmos", "pmos"):
                nets.update(net for net, pin in zip(device.nets, symbol.pins)
                            if pin.name in ("D", "S"))
        return nets

    def resolve(cell):
        if cell.name in directions and directions[cell.name] is None:
            raise SourceError(f"{cell.name} contains itself through its subcircuits")
        if cell.name not in directions:
            directions[cell.name] = None
            driven = channel_nets(cell)
            result = {}
            for port in cell.ports:
                if port in SUPPLY_PORTS:
                    result[port] = "inout"
                elif port.startswith("in"):
                    result[port] = "in"
                elif port.startswith("out") or port in driven:
                    result[port] = "out"
                else:
                    result[port] = "in"
            directions[cell.name] = result
        return directions[cell.name]

    for cell in cells.values():
        resolve(cell)
    return directions


def spread(count):
    return [PIN_PITCH * index - PIN_PITCH * (count - 1) / 2 for index in range(count)]


def cell_symbol(cell, directions):
    left = [port for port in cell.ports
            if port not in SUPPLY_PORTS and directions[port] != "out"]
    right = [port for port in cell.ports if directions[port] == "out"]
    top = [port for port in cell.ports if port == SUPPLY_PORTS[0]]
    bottom = [port for port in cell.ports if port in SUPPLY_PORTS[1:]]
    half_height = PIN_PITCH * max(len(left), len(right), 1) / 2 + 20
    places = {}
    for port, y in zip(left, spread(len(left))):
        places[port] = (-BOX_HALF_WIDTH - STUB, y)
    for port, y in zip(right, spread(len(right))):
        places[port] = (BOX_HALF_WIDTH + STUB, y)
    for port, x in zip(top, spread(len(top))):
        places[port] = (x, -half_height - STUB)
    for port, x in zip(bottom, spread(len(bottom))):
        places[port] = (x, half_height + STUB)
    pins = [Pin(port, *places[port], directions[port]) for port in cell.ports]
    return Symbol(f"{cell.name}.sym", pins, "name=X1", "subcircuit"), half_height


# Output formatting

def number(value):
    return f"{value:.10g}"


def escape(text):
    return re.sub(r"([\\{}])", r"\\\1", text)


def segment(start, end):
    # Order the end points as xschem does on saving, so a resave leaves the file alone.
    (x1, y1), (x2, y2) = sorted([start, end])
    return f"L 4 {number(x1)} {number(y1)} {number(x2)} {number(y2)} {{}}"


def header(note):
    return [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2", f"* {note}", "}",
            "G {}"]


def symbol_text(symbol, half_height, note):
    width = BOX_HALF_WIDTH
    lines = header(note)
    lines += ["K {type=subcircuit", 'format="@name @pinlist @symname"',
              f'template="{symbol.template}"', "}", "V {}", "S {}", "E {}"]

    # Draw the body and the pin stubs
    corners = [(-width, -half_height), (width, -half_height),
               (width, half_height), (-width, half_height)]
    for start, end in zip(corners, corners[1:] + corners[:1]):
        lines.append(segment(start, end))
    for pin in symbol.pins:
        if abs(pin.x) > width:
            inner = (pin.x - STUB if pin.x > 0 else pin.x + STUB, pin.y)
        else:
            inner = (pin.x, pin.y + STUB if pin.y < 0 else pin.y - STUB)
        lines.append(segment((pin.x, pin.y), inner))

    # Place the pins in port order
    for pin in symbol.pins:
        lines.append(f"B 5 {number(pin.x - 2.5)} {number(pin.y - 2.5)} "
                     f"{number(pin.x + 2.5)} {number(pin.y + 2.5)} "
                     f"{{name={pin.name} dir={pin.direction}}}")

    # Label the pins and the cell
    for pin in symbol.pins:
        if pin.x < -width:
            place = f"{number(-width + 5)} {number(pin.y - 6)} 0 0"
        elif pin.x > width:
            place = f"{number(width - 5)} {number(pin.y - 6)} 0 1"
        elif pin.y < 0:
            place = f"{number(pin.x - 10)} {number(-half_height + 5)} 0 0"
        else:
            place = f"{number(pin.x - 10)} {number(half_height - 17)} 0 0"
        lines.append(f"T {{{pin.name}}} {place} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {number(-width)} {number(half_height + 5)} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {number(width + 5)} {number(-half_height - 25)} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def device_properties(symbol, device):
    if symbol.kind == "subcircuit":
        return f"name={device.name}"
    return instance_properties(symbol, device)


def label_orientation(pin):
    if pin.x > 0:
        return "0 1"
    if pin.x < 0:
        return "0 0"
    return "1 0" if pin.y < 0 else "3 0"


def schematic_text(cell, symbols, directions, note):
    lines = header(note) + ["K {}", "V {}", "S {}", "E {}"]
    span_x = max(max(p.x for p in s.pins) - min(p.x for p in s.pins) for s in symbols.values())
    span_y = max(max(p.y for p in s.pins) - min(p.y for p in s.pins) for s in symbols.values())
    pitch_x = 20 * round((span_x + 220) / 20)
    pitch_y = 20 * round((span_y + 140) / 20)
    origin_x = -pitch_x
    lines.append(f"T {{{note}}} {number(origin_x)} {number(-pitch_y)} 0 0 0.4 0.4 {{}}")

    # Place the ports
    for index, port in enumerate(cell.ports, start=1):
        y = PORT_PITCH * (index - 1)
        lines.append(f"C {{{PORT_SYMBOLS[directions[port]]}}} {number(origin_x)} {number(y)} "
                     f"0 0 {{name=p{index} lab={port}}}")

    # Place the devices and name every pin net
    labels = 0
    for index, device in enumerate(cell.devices):
        symbol = symbols[device.model]
        x = pitch_x * (index % COLUMNS)
        y = pitch_y * (index // COLUMNS)
        lines.append(f"C {{{symbol.path}}} {number(x)} {number(y)} 0 0 "
                     f"{{{escape(device_properties(symbol, device))}}}")
        for pin, net in zip(symbol.pins, device.nets):
            labels += 1
            lines.append(f"C {{devices/lab_pin.sym}} {number(x + pin.x)} {number(y + pin.y)} "
                         f"{label_orientation(pin)} "
                         f"{{name=l{labels} sig_type=std_logic lab={net}}}")
    return "\n".join(lines) + "\n"


# Generation

def generate(source, output, kit):
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SourceError(f"cannot read {source}: {error}") from None
    cells = parse_cells(text)
    cache = {}
    note = f"Generated by gen_schematics.py from {source.name}"

    # Check every instance against its symbol
    for cell in cells.values():
        for device in cell.devices:
            symbol = kit_symbol(kit, device.model, cache)
            if symbol is not None:
                count = len(symbol.pins)
            elif device.model in cells:
                count = len(cells[device.model].ports)
            else:
                raise SourceError(f"line {device.line}: unknown model {device.model}")
            if device.model == cell.name:
                raise SourceError(f"line {device.line}: {cell.name} instantiates itself")
            if len(device.nets) != count:
                raise SourceError(f"line {device.line}: {device.name} has "
                                  f"{len(device.nets)} nets, {device.model} has {count} pins")

    # Write one symbol and one schematic per cell
    directions = port_directions(cells, kit, cache)
    cell_symbols = {}
    files = {}
    for cell in cells.values():
        symbol, half_height = cell_symbol(cell, directions[cell.name])
        cell_symbols[cell.name] = symbol
        files[f"{cell.name}.sym"] = symbol_text(symbol, half_height, note)
    for cell in cells.values():
        symbols = {device.model: cache.get(device.model) or cell_symbols[device.model]
                   for device in cell.devices}
        files[f"{cell.name}.sch"] = schematic_text(cell, symbols, directions[cell.name], note)
    output.mkdir(parents=True, exist_ok=True)
    for name, content in files.items():
        (output / name).write_text(content)
        print(f"gen_schematics: wrote {output / name}")


def main():
    parser = argparse.ArgumentParser(description="Write xschem schematics and symbols "
                                     "for the cells of a SPICE file.")
    parser.add_argument("--source", type=Path, default=HERE / "csa_shaper_cells.spice")
    parser.add_argument("--output", type=Path, default=HERE)
    parser.add_argument("--kit", type=Path,
                        default=Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
                        / "sky130A/libs.tech/xschem")
    args = parser.parse_args()
    try:
        generate(args.source, args.output, args.kit)
    except SourceError as error:
        print(f"gen_schematics: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
