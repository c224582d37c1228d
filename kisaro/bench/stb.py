"""Loop gain and phase margin by double injection."""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

from kisaro.spice import SpiceError, instance_nets, read_template, run, set_params

TERMINALS = {"d": 0, "g": 1, "s": 2}
PROBE = "vstb_probe"
INJECT = "istb_probe"
SUFFIX = "_stb"
PIECE = "__"
PEAK_PHASE = 90.0
FLAT_DB = 1.0
FLAT_DEGREES = 10.0


class StbError(Exception):
    """A loop gain that cannot be trusted."""


# Netlist editing

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subcircuits(lines):
    """Map each subcircuit name to the range of its lines, .subckt to .ends."""
    found = {}
    name = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise StbError(f"line {index + 1}: .subckt without a name")
            if name is not None:
                raise StbError(f"line {index + 1}: .subckt {words[1]} inside {name}")
            name, start = words[1].lower(), index
        elif keyword == ".ends":
            if name is None:
                raise StbError(f"line {index + 1}: .ends without .subckt")
            found[name] = (start, index)
            name = None
    if name is not None:
        raise StbError(f"subcircuit {name} has no .ends")
    return found


def instances(lines, span):
    start, end = span
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and words[0][0].lower() in "xm":
            yield index, words[0].lower()


def locate(lines, cells, top, path):
    """Find the subcircuit that holds the net of a dotted path, and its vector prefix."""
    parts = [part.lower() for part in path.split(".")]
    if top.lower() not in cells:
        raise StbError(f"no subcircuit {top} in the netlist")
    cell, prefix = top.lower(), "xdut."
    while len(parts) > 1:
        match = [index for index, name in instances(lines, cells[cell]) if name == parts[0]]
        if not match:
            break
        child = instance_nets(lines[match[0]])[1]
        if child not in cells:
            raise StbError(f"{parts[0]} in {cell} is an instance of {child}, which is not defined")
        users = [index for other in cells for index, _ in instances(lines, cells[other])
                 if instance_nets(lines[index])[1] == child]
        if len(users) != 1:
            raise StbError(f"{child} is used {len(users)} times, so a break in it is ambiguous")
        cell, prefix = child, prefix + parts[0] + "."
        parts = parts[1:]
    return cell, "_".join(parts), prefix


def on_net(name, net):
    """Whether a terminal's net is the net, or one of its pieces in a netlist with wire resistance.

    An extraction with wire resistance splits a net into the net and pieces named NET__*, and
    the fingers of one device may land on different pieces. Every piece's terminals are moved,
    so that no finger keeps the loop closed; the wire resistance between the pieces is then
    left out of the loop at the break.
    """
    name = name.lower()
    return name == net or name.startswith(net + PIECE)


def break_loop(text, top, path, model, terminal, moved, voltage, current):
    """Move a terminal of the matching devices on a net to a new net and insert the probes."""
    lines = logical_lines(text)
    cells = subcircuits(lines)
    cell, net, prefix = locate(lines, cells, top, path)
    models = [part.strip().lower() for part in model.split(",") if part.strip()]
    broken = net + SUFFIX
    moved_count = 0
    start, end = cells[cell]
    for index, _ in instances(lines, (start, end)):
        nets, device_model = instance_nets(lines[index])
        if not any(part in device_model for part in models) or len(nets) < 2:
            continue
        if terminal == "any":
            positions = [k for k, name in enumerate(nets) if on_net(name, net)]
        else:
            position = TERMINALS[terminal]
            positions = [position] if len(nets) > position and on_net(nets[position], net) else []
        words = lines[index].split()
        for position in positions:
            words[1 + position] = broken
            moved_count += 1
        lines[index] = " ".join(words)
    if moved_count == 0:
        raise StbError(f"no {model} device in {cell} has its {terminal} terminal on {net}")

    # Put the voltage probe from the return side to the forward side
    forward, back = (broken, net) if moved == "forward" else (net, broken)
    probes = [f"{PROBE} {back} {forward} dc 0 ac {voltage}",
              f"{INJECT} 0 {forward} dc 0 ac {current}"]
    lines[end:end] = probes
    vectors = {"return": f"v({prefix}{back})", "forward": f"v({prefix}{forward})",
               "probe": f"i(v.{prefix}{PROBE})"}
    return "\n".join(lines) + "\n", moved_count, vectors


# Simulation

def start_up(environment):
    """Text of the run folder's .spiceinit, or None for the project's own.

    A .spiceinit in the run folder hides the one in SPICE_USERINIT_DIR, where signoff
    loads the kit's OSDI models, so that file is copied. One thread is kept whatever it sets.
    """
    folder = environment.get("SPICE_USERINIT_DIR")
    if not folder:
        return None
    path = Path(folder) / ".spiceinit"
    try:
        text = path.read_text()
    except OSError as error:
        raise StbError(f"{path}: cannot read ({error.strerror}), "
                       "so the kit's start-up commands are unknown") from None
    return text.rstrip("\n") + "\nset num_threads=1\n"


def write_deck(folder, name, title, header, netlist, body, sweep, vectors):
    data = folder / f"{name}.dat"
    deck = [title, f".include {header}", netlist, *body, ".control",
            f"ac dec {sweep[0]} {sweep[1]:g} {sweep[2]:g}",
            f"wrdata {data} {vectors['return']} {vectors['forward']} {vectors['probe']}",
            ".endc", ".end"]
    path = folder / f"{name}.spice"
    path.write_text("\n".join(deck) + "\n")
    return path, data


def read_complex(path, columns):
    """Read wrdata output: per vector a scale, a real and an imaginary column."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StbError(f"{path}: cannot read ({error.strerror})") from None
    frequency, values = [], [[] for _ in range(columns)]
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 * columns:
            raise StbError(f"{path}:{number}: {len(fields)} fields, {3 * columns} expected")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise StbError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in numbers):
            raise StbError(f"{path}:{number}: a field is not finite")
        if any(numbers[3 * k] != numbers[0] for k in range(columns)):
            raise StbError(f"{path}:{number}: the frequency columns disagree")
        frequency.append(numbers[0])
        for k in range(columns):
            values[k].append(complex(numbers[3 * k + 1], numbers[3 * k + 2]))
    if len(frequency) < 2:
        raise StbError(f"{path}: {len(frequency)} frequency points, at least 2 needed")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise StbError(f"{path}: the frequencies are not increasing")
    return frequency, values


# Loop gain

def loop_gain(voltage_run, current_run):
    """Combine the two injections: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    back_v, forward_v, _ = voltage_run
    _, _, probe_i = current_run
    gains = []
    for a, b, i in zip(back_v, forward_v, probe_i):
        if b == 0 or 1 + i == 0:
            raise StbError("an injection gives zero at the forward side")
        voltage_ratio = -a / b
        current_ratio = -i / (1 + i)
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise StbError("the loop gain is undefined at one frequency")
        gains.append((voltage_ratio * current_ratio - 1) / denominator)
    return gains


def unwrapped_phase(gains, anchor):
    """Phase in degrees, unwrapped in both directions from the anchor's phase in (-180, 180]."""
    phases = [math.degrees(cmath.phase(gain)) for gain in gains]
    if phases[anchor] <= -180:
        phases[anchor] += 360
    for order in (range(anchor + 1, len(gains)), range(anchor - 1, -1, -1)):
        previous = anchor
        for k in order:
            step = phases[k] - phases[previous]
            phases[k] = phases[previous] + step - 360 * round(step / 360)
            previous = k
    return phases


def check_flat_start(frequency, magnitude, phases):
    """Fail unless the loop gain holds its DC value over the sweep's first decade."""
    # Allow a part in a million at the decade's end, since ngspice rounds its sweep points
    decade = 10 * frequency[0]
    if frequency[-1] < decade * (1 - 1e-6):
        raise StbError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz is not below 1 "
                       f"and the sweep to {frequency[-1]:g} Hz is shorter than a decade, "
                       "so its flatness cannot be judged")
    first = [k for k in range(len(frequency)) if frequency[k] <= decade * (1 + 1e-6)]
    low, high = min(magnitude[k] for k in first), max(magnitude[k] for k in first)
    change = 20 * math.log10(high / low) if low > 0 else math.inf
    swing = max(abs(phases[k]) for k in first)
    if change >= FLAT_DB or swing > FLAT_DEGREES:
        raise StbError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz is not below 1 and "
                       f"moves by {change:.2f} dB and up to {swing:.1f} deg over the first decade, "
                       "so a crossing may lie below the sweep's start; the sweep must start lower")


def phase_margin(frequency, gains):
    """Least phase margin over every crossing of unit loop gain, its frequency and every crossing."""
    if len(frequency) != len(gains) or len(frequency) < 2:
        raise StbError("frequency and loop gain differ in length or hold fewer than 2 points")
    magnitude = [abs(gain) for gain in gains]
    peak = max(range(len(gains)), key=magnitude.__getitem__)
    if not magnitude[peak] > 1:
        raise StbError(f"greatest loop gain {magnitude[peak]:.3g} at {frequency[peak]:g} Hz "
                       "is not above 1, so there is no crossing of unit loop gain")
    phases = unwrapped_phase(gains, peak)
    if abs(phases[peak]) > PEAK_PHASE:
        raise StbError(f"loop gain phase {phases[peak]:.1f} deg at its greatest, at "
                       f"{frequency[peak]:g} Hz, is not that of negative feedback")
    if magnitude[-1] >= 1:
        raise StbError(f"loop gain stays above 1 up to {frequency[-1]:g} Hz")
    if magnitude[0] >= 1:
        check_flat_start(frequency, magnitude, phases)

    # Interpolate each crossing in log frequency and log magnitude
    crossings = []
    for k in range(len(gains) - 1):
        m1, m2 = magnitude[k], magnitude[k + 1]
        if (m1 >= 1) == (m2 >= 1):
            continue
        weight = math.log(m1) / (math.log(m1) - math.log(m2)) if m1 > 0 and m2 > 0 else 0.5
        f = math.exp(math.log(frequency[k]) + weight * (math.log(frequency[k + 1])
                                                        - math.log(frequency[k])))
        phase = phases[k] + weight * (phases[k + 1] - phases[k])
        crossings.append((f, 180 - abs(phase)))
    least = min(crossings, key=lambda crossing: crossing[1])
    return least[1], least[0], crossings


def measure(arguments):
    folder = Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = Path(arguments.netlist).read_text()
    except OSError as error:
        raise StbError(f"{arguments.netlist}: cannot read ({error.strerror})") from None
    title, body = read_template(arguments.template)
    body = set_params(body, arguments.param)
    sweep = (arguments.points, arguments.start, arguments.stop)
    if not 0 < arguments.start < arguments.stop or arguments.points < 1:
        raise StbError(f"sweep from {arguments.start:g} to {arguments.stop:g} Hz is not valid")

    # Run the voltage and the current injection
    spiceinit = start_up(os.environ)
    runs = []
    for name, voltage, current in (("inject_v", 1, 0), ("inject_i", 0, 1)):
        netlist, count, vectors = break_loop(text, arguments.top, arguments.net, arguments.model,
                                             arguments.terminal, arguments.moved, voltage, current)
        deck, data = write_deck(folder, name, title, arguments.header, netlist, body, sweep, vectors)
        run(deck, folder, spiceinit)
        runs.append(read_complex(data, 3))
    print(f"* broke {count} terminals on {arguments.net}", flush=True)
    if runs[0][0] != runs[1][0]:
        raise StbError("the two injections ran at different frequencies")

    # Find the margin
    frequency = runs[0][0]
    gains = loop_gain(runs[0][1], runs[1][1])
    margin, _, crossings = phase_margin(frequency, gains)
    figures = {"pm_deg": margin, "ugf_mhz": crossings[-1][0] / 1e6,
               "loop_db": 20 * math.log10(max(abs(gain) for gain in gains)),
               "crossings": len(crossings)}
    for k, (crossing, crossing_margin) in enumerate(crossings, 1):
        figures[f"crossing_{k}_khz"] = crossing / 1e3
        figures[f"margin_{k}_deg"] = crossing_margin
    return figures


# Command line

class Parser(argparse.ArgumentParser):
    # Raise instead of exiting with code 2, so that every failure exits with 1.
    def error(self, message):
        raise StbError(message)


def build_parser():
    parser = Parser(prog="python3 -m kisaro.bench.stb",
                    description="Loop gain by voltage and current injection at a broken net.")
    parser.add_argument("--template", required=True, help="deck with a title line and the fixture")
    parser.add_argument("--net", required=True, help="net to break, as a dotted instance path")
    parser.add_argument("--model", required=True,
                        help="part of the model name of the moved devices, or several, comma-separated")
    parser.add_argument("--terminal", choices=[*sorted(TERMINALS), "any"], default="g")
    parser.add_argument("--moved", choices=("forward", "return"), default="forward",
                        help="side of the loop that the moved terminals are on")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=NUMBER",
                        help="value for a .param line of the template, such as the load")
    parser.add_argument("--top", default="csa_shaper")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--points", type=int, default=20, help="points per decade")
    parser.add_argument("--start", type=float, default=1e3)
    parser.add_argument("--stop", type=float, default=1e9)
    return parser


def main(argv=None):
    try:
        arguments = build_parser().parse_args(argv)
        for option in ("netlist", "header", "dir"):
            if not getattr(arguments, option):
                raise StbError(f"--{option} is not given and SIGNOFF_{option.upper()} is not set")
        figures = measure(arguments)
    except (StbError, SpiceError) as error:
        print(f"kisaro.bench.stb: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
