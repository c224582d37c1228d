"""Thermal noise and drift of the kit's resistor models in ngspice."""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from kisaro.spice import SpiceError, kit_library, printed_values, run

BOLTZMANN = 1.380649e-23
NOMINAL_C = 27.0
COLD_C = -40.0
HOT_C = 85.0
SEGMENT_UM = 10.0
BIAS_A = 1e-6
NOISE_HZ = 1e3
NOISE_TOLERANCE = 0.05
MIN_DRIFT = 0.005
MODEL_FILES = ("continuous/models_resistors.spice", "rescap/sky130_fd_pr__model__res.model.spice")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+", re.I)
TEMPERATURE_COEFFICIENT = re.compile(r"\btc[12]\s*=", re.I)


class ResistorError(Exception):
    """A resistor check that cannot be decided."""


# Models of a netlist

def models_in(netlist):
    """Resistor models instantiated in a SPICE netlist, in order of appearance."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ResistorError(f"{netlist}: cannot read ({error})") from None
    models = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        names = [word for word in words[1:] if "=" not in word]
        if names and RESISTOR.fullmatch(names[-1]) and names[-1].lower() not in models:
            models.append(names[-1].lower())
    if not models:
        raise ResistorError(f"{netlist}: no sky130_fd_pr__res_ instance")
    return models


def subcircuit_text(name, texts):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", re.I | re.M | re.S)
    for text in texts:
        match = pattern.search(text)
        if match:
            return match.group(0)
    return None


def gives_drift(model, kit_root):
    """Whether the model card, through its wrapper, gives a temperature coefficient."""
    texts = []
    for name in MODEL_FILES:
        path = kit_root / name
        try:
            texts.append(path.read_text())
        except OSError:
            raise ResistorError(f"cannot read the kit's resistor models in {path}") from None
    body = subcircuit_text(model, texts)
    if body is None:
        raise ResistorError(f"no subcircuit {model} in the kit's resistor models")

    # Follow the wrapper to the scalable model that it calls
    for line in body.splitlines()[1:]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0].lower() == "x":
            inner = subcircuit_text(words[-1], texts)
            if inner is None:
                raise ResistorError(f"{model} calls {words[-1]}, which the kit does not define")
            body += "\n" + inner
    return bool(TEMPERATURE_COEFFICIENT.search(body))


# Simulation

def deck_text(model, library):
    lines = [f"* {model} segment of {SEGMENT_UM:g} um, noise and drift",
             f'.lib "{library}" tt',
             f"X1 a 0 0 {model} L={SEGMENT_UM:g} mult=1",
             f"I1 0 a DC {BIAS_A:g} AC 1",
             ".control"]
    for label, celsius in (("nominal", NOMINAL_C), ("cold", COLD_C), ("hot", HOT_C)):
        lines += [f"option temp={celsius:g}", "op", f"let r_{label} = v(a) / {BIAS_A:g}",
                  f"print r_{label}"]
    lines += [f"option temp={NOMINAL_C:g}", f"noise v(a) I1 dec 10 {NOISE_HZ:g} {10 * NOISE_HZ:g}",
              "setplot previous", "let density = onoise_spectrum[0]", "print density",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(model, folder, library):
    Path(folder).mkdir(parents=True, exist_ok=True)
    deck = Path(folder) / f"{model}.spice"
    deck.write_text(deck_text(model, library))
    log = run(deck, folder)
    return printed_values(log, ("r_nominal", "r_cold", "r_hot", "density"))


# Judgement

def judge(values, drift_given):
    """Noise against 4kTR and drift over temperature; returns figures and the faults found."""
    resistance = values["r_nominal"]
    if not resistance > 0 or values["density"] < 0:
        raise ResistorError(f"resistance {resistance:g} ohm or noise {values['density']:g} V/rtHz "
                            "is not a physical value")
    expected = math.sqrt(4 * BOLTZMANN * (NOMINAL_C + 273.15) * resistance)
    noise_ratio = values["density"] / expected
    drift = abs(values["r_hot"] - values["r_cold"]) / resistance
    faults = []
    if abs(noise_ratio - 1) > NOISE_TOLERANCE:
        faults.append(f"noise is {noise_ratio:.3f} of sqrt(4kTR)")
    if drift_given and drift < MIN_DRIFT:
        faults.append(f"resistance moves {100 * drift:.3f} % from {COLD_C:g} C to {HOT_C:g} C "
                      "although the model card gives a temperature coefficient")
    return {"resistance_ohm": resistance, "noise_ratio": noise_ratio, "drift_pct": 100 * drift}, faults


def check(netlist, folder, pdk_root=None):
    library = kit_library(pdk_root)
    kit_root = library.parent
    report = []
    for model in models_in(netlist):
        values = simulate(model, folder, library)
        figures, faults = judge(values, gives_drift(model, kit_root))
        report.append((model, figures, faults))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kisaro.bench.resistors",
                                     description="Check the noise and drift of every resistor "
                                     "model that a netlist uses.")
    parser.add_argument("netlist")
    parser.add_argument("--dir", help="run folder (default: a temporary folder)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.dir:
            report = check(arguments.netlist, arguments.dir)
        else:
            with tempfile.TemporaryDirectory() as folder:
                report = check(arguments.netlist, folder)
    except (ResistorError, SpiceError) as error:
        print(f"kisaro.bench.resistors: error: {error}", file=sys.stderr)
        return 1

    failed = 0
    for model, figures, faults in report:
        print(f"{model}: {figures['resistance_ohm']:.6g} ohm, noise {figures['noise_ratio']:.4f} "
              f"of sqrt(4kTR), drift {figures['drift_pct']:.3f} %")
        for fault in faults:
            print(f"{model}: rejected, {fault}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
