"""Channel ENC predicted by Kisaro's model of the input device, against ngspice .noise."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kisaro import bound, fit, kits, model, noise, spice, sweep
from kisaro.bench import measure
from kisaro.model import CHARGE

PORT = "in"
OUTPUT = "out"
SOURCE = "iq"
BAND = (1e3, 1e9)
POINTS_PER_DECADE = 50
PULSE_START = 100e-9
POLARITY = -1
WEIGHTINGS = ("crrc", "shaper")
TWO_NETS = "crlvid"


class PredictError(Exception):
    """A prediction that cannot be made from the netlist or the runs."""


@dataclass(frozen=True)
class Element:
    """A leaf of the flattened deck: its instance path, kind, model and nets."""

    path: str
    letter: str
    model: str
    nets: tuple


# Netlist

def logical_lines(text):
    """Lines with their continuations joined, comments and .control blocks dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        stripped = raw.strip()
        lowered = stripped.lower()
        if control:
            control = not lowered.startswith(".endc")
            continue
        if lowered.startswith(".control"):
            control = True
            continue
        if stripped.startswith("+"):
            if not lines:
                raise PredictError(f"continuation line without a line before it: {stripped}")
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def parse(text):
    """Subcircuits by name (ports, element lines) and the element lines outside them."""
    cells, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise PredictError(f".subckt {words[1] if len(words) > 1 else ''} inside "
                                   f"{current[0]}")
            if len(words) < 2:
                raise PredictError(".subckt without a name")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise PredictError(".ends without .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("."):
            continue
        else:
            (current[2] if current else top).append(line)
    if current is not None:
        raise PredictError(f"subcircuit {current[0]} has no .ends")
    return cells, top


def element_nets(line):
    """Nets and model of an element line."""
    words = line.split()
    letter = words[0][0].lower()
    if letter == "x":
        nets, subcircuit = spice.instance_nets(line)
        return [net.lower() for net in nets], subcircuit
    if letter == "m":
        if len(words) < 6:
            raise PredictError(f"MOS line without four nets and a model: {line}")
        return [net.lower() for net in words[1:5]], words[5].lower()
    if letter in TWO_NETS:
        if len(words) < 3:
            raise PredictError(f"element line without two nets: {line}")
        return [net.lower() for net in words[1:3]], letter
    raise PredictError(f"element {words[0]} is of a kind that the prediction does not read")


def flatten(text):
    """Every leaf element of the deck, with nets named as ngspice names them."""
    cells, top = parse(text)
    found = []

    def expand(lines, mapping, prefix, depth):
        if depth > 20:
            raise PredictError("subcircuits nest more than 20 deep")
        for line in lines:
            name = line.split()[0].lower()
            nets, what = element_nets(line)

            def net(local):
                if local in mapping:
                    return mapping[local]
                return local if not prefix or local in ("0", "gnd") else prefix + local

            nets = [net(local) for local in nets]
            path = prefix + name
            if name[0] == "x" and what in cells:
                ports, body = cells[what]
                if len(ports) != len(nets):
                    raise PredictError(f"{path} gives {len(nets)} nets to {what}, which has "
                                       f"{len(ports)} ports")
                expand(body, dict(zip(ports, nets)), path + ".", depth + 1)
            else:
                found.append(Element(path, name[0], what, tuple(nets)))

    expand(top, {}, "", 0)
    return found


def ngspice_name(kit, element):
    """ngspice's name of a leaf: a kit device, or a plain element inside a subcircuit."""
    if element.letter == "x":
        for kind in ("mos", "capacitor"):
            if re.fullmatch(kit.value("predict", f"{kind}_models"), element.model):
                return kit.value("predict", f"{kind}_device").format(instance=element.path,
                                                                     model=element.model)
        return None
    if "." not in element.path:
        return element.path
    return f"{element.letter}.{element.path}"


def is_mos(kit, element):
    return element.letter == "m" or (element.letter == "x" and re.fullmatch(
        kit.value("predict", "mos_models"), element.model) is not None)


def is_capacitor(kit, element):
    return element.letter == "c" or (element.letter == "x" and re.fullmatch(
        kit.value("predict", "capacitor_models"), element.model) is not None)


def input_side(kit, elements, port=PORT):
    """The input devices (gate on the port) and every other element with a terminal on it."""
    devices, others = [], []
    for element in elements:
        if is_mos(kit, element) and len(element.nets) >= 3 and element.nets[1] == port:
            devices.append(element)
        elif port in element.nets:
            others.append(element)
    if not devices:
        raise PredictError(f"no MOS device has its gate on {port}")
    models = {element.model for element in devices}
    if models != {kit.model}:
        raise PredictError(f"the devices with their gate on {port} are {', '.join(sorted(models))}"
                           f", not only the kit's fitted {kit.model}")
    return devices, others


# Deck

def noise_vector(name, separator="."):
    """ngspice's output noise vector of a device inside a subcircuit."""
    return f"onoise{separator}{name}"


def noise_separator(kit):
    """What joins onoise, the device and the part: BSIM4 writes dots, OSDI models underscores."""
    separator = kit.settings.get("predict", {}).get("noise_separator", ".")
    if separator not in (".", "_"):
        raise PredictError(f"{kit.name}: [predict] noise_separator {separator!r} is not "
                           "'.' or '_'")
    return separator


def noise_parts(kit):
    """Names of the channel thermal and flicker parts of the kit's MOS noise."""
    return [kit.value("predict", "thermal_part"), kit.value("predict", "flicker_part")]


def op_names(kit):
    """op values of the kit's MOS model: drain current and the drain, gate and source
    capacitances, each a sum of op values, BSIM4's names by default."""
    settings = kit.settings.get("predict", {})
    current = settings.get("drain_current", "id")
    capacitances = settings.get("terminal_capacitances", ["cdd", "cgg", "css"])
    if len(capacitances) != 3:
        raise PredictError(f"{kit.name}: [predict] terminal_capacitances names "
                           f"{len(capacitances)} terminals, not drain, gate and source")
    return current, capacitances


def capacitance_queries(kit, others, port=PORT):
    """op expressions of the capacitance that each other element puts on the port."""
    queries = []
    for element in others:
        name = ngspice_name(kit, element)
        if is_capacitor(kit, element):
            if name is None:
                raise PredictError(f"{element.path}: no ngspice name for {element.model}")
            queries.append(f"@{name}[capacitance]")
        elif is_mos(kit, element):
            for net, parts in zip(element.nets, op_names(kit)[1]):
                if net == port:
                    queries.append(" + ".join(f"@{name}[{part.strip()}]"
                                              for part in parts.split("+")))
    return queries


def write_deck(folder, title, header, netlist, body, devices, feedback, queries, kit):
    """Operating point, noise with the spectra of the input side, and a 1 fC transient."""
    names = [ngspice_name(kit, element) for element in devices]
    lets, printed = [], []
    current = op_names(kit)[0]
    for index, name in enumerate(names):
        for part, value in (("id", current), ("w", "w"), ("l", "l")):
            lets.append(f"let input_{part}_{index} = @{name}[{value}]")
            printed.append(f"input_{part}_{index}")
    for index, query in enumerate(queries):
        lets.append(f"let port_c_{index} = {query}")
        printed.append(f"port_c_{index}")
    separator = noise_separator(kit)
    parts = [f"{noise_vector(name, separator)}{separator}{part}" for name in names
             for part in noise_parts(kit)]
    vectors = " ".join([*(noise_vector(name, separator) for name in [*names, *feedback]),
                        *parts])
    points = f"dec {POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g}"
    deck = [title, f".include {header}", netlist, *body, ".control",
            "set wr_singlescale", "set wr_vecnames",
            "op", *lets, "print " + " ".join(printed),
            f"noise v({OUTPUT}) {SOURCE} {points} 1", "setplot previous",
            f"wrdata spectra.dat onoise_spectrum inoise_spectrum {vectors}",
            "tran 1n 700n", f"wrdata q1.dat v({OUTPUT})",
            ".endc", ".end"]
    path = Path(folder) / "predict.spice"
    path.write_text("\n".join(deck) + "\n")
    return path, names, printed


# Figures

def error_pct(predicted, simulated):
    """100 |predicted - simulated| / simulated."""
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PredictError(f"the {name} ENC {value!r} is not a positive number")
    return 100 * abs(predicted - simulated) / simulated


def input_device(kit, fitted, values, count, temperature):
    """Kisaro's transistor at the drawn width and length and the op's drain current."""
    currents = [values[f"input_id_{k}"] for k in range(count)]
    widths = [values[f"input_w_{k}"] for k in range(count)]
    lengths = [values[f"input_l_{k}"] for k in range(count)]
    if min(currents) <= 0:
        raise PredictError(f"an input device carries {min(currents):.4g} A, not a drain current")
    if max(lengths) > min(lengths) * (1 + 1e-6):
        raise PredictError(f"the input devices are drawn with lengths from {min(lengths):.4g} m "
                           f"to {max(lengths):.4g} m, not one length")
    current, width, length = sum(currents), sum(widths), lengths[0]
    device = sweep.device_at(fitted["lengths"], length, temperature)
    rho = float(model.rho_from_current(device, current, width))
    transistor = noise.Transistor.at_bias(device, rho, current, width)
    return transistor, {"id_ua": current * 1e6, "w_um": width * 1e6, "l_um": length * 1e6,
                        "rho": rho, "gm_us": transistor.gm * 1e6,
                        "cgs_ff": transistor.cgs * 1e15, "cgd_ff": transistor.cgd * 1e15}


def enc_from_power(frequency, power, amplitude):
    """ENC in electrons of an output power density, V^2/Hz, against the 1 fC amplitude."""
    if min(power) < 0:
        raise PredictError(f"an output noise power density of {min(power):.3g} V^2/Hz is "
                           "negative")
    rms = measure.integrated_noise(list(frequency), list(np.sqrt(power)), *BAND)
    return measure.enc_electrons(rms, amplitude)


def crrc_enc(frequency, spectrum, peaking_time):
    """ENC of an ideal CR-RC of the peaking time for an input current spectrum, A^2/Hz."""
    tau = bound.shaping_time(peaking_time)
    weighted = np.asarray(spectrum) * bound.crrc_weight(frequency, tau)
    rms = measure.integrated_noise(list(frequency), list(np.sqrt(weighted)), *BAND)
    return rms / bound.crrc_peak(tau) / CHARGE


def feedback_shot(data, feedback, peaking_time, separator="."):
    """Shot-noise current that gives the other devices' noise on the input at the CR-RC's
    centre frequency, 1 / (2 pi tau), in A."""
    frequency = np.array(data["frequency"])
    transfer = (np.array(data["onoise_spectrum"]) / np.array(data["inoise_spectrum"])) ** 2
    power = sum(np.array(data[noise_vector(name, separator)]) ** 2
                for name in feedback) / transfer
    centre = 1 / (2 * np.pi * bound.shaping_time(peaking_time))
    if not frequency[0] <= centre <= frequency[-1]:
        raise PredictError(f"the CR-RC's centre frequency {centre:.4g} Hz is outside the sweep")
    found = np.exp(np.interp(np.log(centre), np.log(frequency), np.log(power)))
    return found / (2 * CHARGE)


def predict(transistor, cport, data, names, amplitude, peaking_time, separator="."):
    """Predicted ENC by both weightings, the simulated ENC and the terms of the input device."""
    frequency = np.array(data["frequency"])
    onoise = np.array(data["onoise_spectrum"])
    inoise = np.array(data["inoise_spectrum"])
    if min(inoise) <= 0:
        raise PredictError(f"input-referred noise {min(inoise):.3g} A/sqrt(Hz) is not positive")
    transfer = (onoise / inoise) ** 2
    simulated_input = sum(np.array(data[noise_vector(name, separator)]) ** 2
                          for name in names)
    others = onoise**2 - simulated_input
    if min(others) < -1e-6 * max(onoise**2):
        raise PredictError("the input devices give more output noise than the whole channel")
    others = np.maximum(others, 0.0)

    # Input-referred terms of the model's input device
    front = noise.FrontEnd(cdet=cport, cf=0.0)
    terms = noise.terms(transistor, front, frequency)
    model_input = sum(terms.values())

    # Weigh the model's input device by both shapers; the others reach the output as simulated
    simulated = enc_from_power(frequency, onoise**2, amplitude)
    enc_others = enc_from_power(frequency, others, amplitude)
    shaper = enc_from_power(frequency, model_input * transfer + others, amplitude)
    crrc_input = crrc_enc(frequency, model_input, peaking_time)
    crrc = math.hypot(crrc_input, enc_others)
    figures = {"enc_simulated_e": simulated, "enc_shaper_e": shaper, "enc_crrc_e": crrc,
               "error_shaper_pct": error_pct(shaper, simulated),
               "error_crrc_pct": error_pct(crrc, simulated),
               "enc_input_simulated_e": enc_from_power(frequency, simulated_input, amplitude),
               "enc_input_shaper_e": enc_from_power(frequency, model_input * transfer,
                                                    amplitude),
               "enc_input_crrc_e": crrc_input, "enc_others_e": enc_others}
    for name in ("series", "flicker", "gate", "correlation"):
        power = terms[name] * transfer
        rms = measure.integrated_noise(list(frequency), list(np.sqrt(np.abs(power))), *BAND)
        sign = -1 if np.sum(power) < 0 else 1
        figures[f"enc_{name}_e"] = sign * measure.enc_electrons(rms, amplitude)
    return figures


def read_runs(folder, names, parts=(), separator="."):
    """The noise spectra and the 1 fC amplitude and peaking time that the deck wrote."""
    columns = ["frequency", "onoise_spectrum", "inoise_spectrum",
               *(noise_vector(name, separator) for name in names), *parts]
    data = spice.read_columns(Path(folder) / "spectra.dat", *columns)
    amplitude, peak_time = measure.read_pulse(Path(folder) / "q1.dat", PULSE_START, POLARITY)
    return data, amplitude, peak_time


def run(kit_name, netlist, template=None, header=None, folder=None, top="csa_shaper",
        params=(), weighting="crrc"):
    """Build the deck, run ngspice and give every figure."""
    if weighting not in WEIGHTINGS:
        raise PredictError(f"weighting {weighting!r} is not one of {', '.join(WEIGHTINGS)}")
    kit = kits.load(kit_name)
    fitted = fit.load(kit.fit_file)
    if fitted.get("kit") != kit.name:
        raise PredictError(f"{kit.fit_file} is a fit of {fitted.get('kit')!r}, not {kit.name!r}")
    temperature = float(kit.value("fit", "temperature_c"))
    folder = Path(folder or kits.ROOT / "build" / kit.name / "predict")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise PredictError(f"{netlist}: cannot read ({error.strerror})") from None
    template = template or kits.ROOT / kit.value("predict", "template")
    title, body = spice.read_template(template)
    body = spice.set_params(body, params)
    if header is None:
        header = folder / "header.spice"
        libraries = "".join(f"{line}\n" for line in kit.settings.get("predict", {})
                            .get("libraries", []))
        header.write_text(f"{kit.include(kit.value('fit', 'corner'))}\n{libraries}"
                          f".temp {temperature:g}\n.param vdd={kit.vsupply:g}\n")

    # Find the input side
    if top.lower() not in parse(text)[0]:
        raise PredictError(f"{netlist}: no subcircuit {top}")
    elements = flatten(text + "\n" + "\n".join(body))
    devices, others = input_side(kit, elements)
    queries = capacitance_queries(kit, others)
    feedback = [ngspice_name(kit, element) for element in others if is_mos(kit, element)]

    # Run ngspice
    deck, names, printed = write_deck(folder, title, header, text, body, devices, feedback,
                                      queries, kit)
    log = spice.run(deck, folder, spiceinit=kit.spiceinit(), environment=kit.environment())
    values = spice.printed_values(log, printed)
    cport = sum(values[f"port_c_{k}"] for k in range(len(queries)))
    if not cport > 0:
        raise PredictError(f"the other elements put {cport:.4g} F on {PORT}, not a capacitance")
    transistor, device_figures = input_device(kit, fitted, values, len(devices),
                                              temperature + 273.15)
    separator = noise_separator(kit)
    thermal, flicker = ([f"{noise_vector(name, separator)}{separator}{part}" for name in names]
                        for part in noise_parts(kit))
    data, amplitude, peak_time = read_runs(folder, [*names, *feedback], [*thermal, *flicker],
                                           separator)

    # Predict
    figures = predict(transistor, cport, data, names, amplitude, peak_time, separator)
    chosen = figures[f"enc_{weighting}_e"]
    result = {"enc_predicted_e": chosen, "enc_simulated_e": figures["enc_simulated_e"],
              "enc_error_pct": error_pct(chosen, figures["enc_simulated_e"])}
    result.update({key: value for key, value in figures.items() if key not in result})
    result.update({f"input_{key}": value for key, value in device_figures.items()})
    result.update({"input_devices": len(devices), "cport_ff": cport * 1e15,
                   "amp1_mv": amplitude * 1e3, "tpeak_ns": peak_time * 1e9,
                   "feedback_devices": len(feedback)})
    if feedback:
        result["feedback_shot_na"] = feedback_shot(data, feedback, peak_time, separator) * 1e9
    frequency = data["frequency"]
    for key, columns in (("thermal", thermal), ("flicker", flicker)):
        power = sum(np.array(data[column]) ** 2 for column in columns)
        result[f"enc_{key}_simulated_e"] = enc_from_power(frequency, power, amplitude)
    return result
