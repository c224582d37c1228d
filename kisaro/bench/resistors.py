"""Thermal noise and drift of the kit's resistor models in ngspice."""

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from kisaro import kits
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
DRIFT_TOLERANCE = 0.1
DRIFT_FLOOR = 1e-4
MODEL_FILES = ("continuous/models_resistors.spice", "rescap/sky130_fd_pr__model__res.model.spice")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+", re.I)
TEMPERATURE_COEFFICIENT = re.compile(r"\btc[12]\s*=", re.I)
CARD_COEFFICIENT = re.compile(r"\b(tc[12])\s*=\s*(\S+)", re.I)


class ResistorError(Exception):
    """A resistor check that cannot be decided."""


@dataclass(frozen=True)
class Profile:
    """How one kit's resistors are found, simulated and judged."""

    kit: str
    pattern: re.Pattern
    names: str
    section: str
    segment: str
    noise_bias_a: float
    card_drift: bool
    kit_spiceinit: bool


# SKY130 keeps the 1 uA bias in its noise run. The SG13G2 models (r3_cmc) add a flicker
# noise that grows with the current, so their noise is run at zero bias, where only the
# thermal part is left. A 200 um segment puts the heads, which have their own coefficients
# (tc1rc), below 0.2 % of the resistance, so the drift is the body's, which the card gives.
PROFILES = {
    "sky130": Profile("sky130", RESISTOR, "sky130_fd_pr__res_", "tt",
                      f"L={SEGMENT_UM:g} mult=1", BIAS_A, False, False),
    "sg13g2": Profile("sg13g2", re.compile(r"rppd|rhigh|rsil", re.I), "rppd, rhigh or rsil",
                      "res_typ", "w=0.5e-6 l=200e-6", 0.0, True, True),
}
SG13G2_LIBRARY = Path("ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib")
SG13G2_CARDS = ("resistors_mod.lib",)


# Models of a netlist

def instances_in(netlist):
    """Model names of the X lines of a SPICE netlist, in order of appearance."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ResistorError(f"{netlist}: cannot read ({error})") from None
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        names = [word for word in words[1:] if "=" not in word]
        if names and names[-1].lower() not in found:
            found.append(names[-1].lower())
    return found


def models_in(netlist, profile=PROFILES["sky130"]):
    """Resistor models of the kit instantiated in a SPICE netlist, in order of appearance."""
    models = [name for name in instances_in(netlist) if profile.pattern.fullmatch(name)]
    if not models:
        raise ResistorError(f"{netlist}: no {profile.names} instance")
    return models


def choose_profile(netlist, kit=None):
    """The kit named, or else the one kit whose resistor models the netlist uses."""
    if kit is not None:
        if kit not in PROFILES:
            raise ResistorError(f"unknown kit {kit!r}; kits: {', '.join(sorted(PROFILES))}")
        return PROFILES[kit]
    names = instances_in(netlist)
    found = [profile for profile in PROFILES.values()
             if any(profile.pattern.fullmatch(name) for name in names)]
    if len(found) > 1:
        raise ResistorError(f"{netlist}: resistors of {' and '.join(p.kit for p in found)}; "
                            "name the kit with --kit")
    if not found:
        raise ResistorError(f"{netlist}: no "
                            + " and no ".join(f"{p.names} instance" for p in PROFILES.values()))
    return found[0]


def subcircuit_text(name, texts):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", re.I | re.M | re.S)
    for text in texts:
        match = pattern.search(text)
        if match:
            return match.group(0)
    return None


def read_cards(paths):
    texts = []
    for path in paths:
        try:
            texts.append(Path(path).read_text())
        except (OSError, UnicodeDecodeError):
            raise ResistorError(f"cannot read the kit's resistor models in {path}") from None
    return texts


def gives_drift(model, paths):
    """Whether the model card, through its wrapper, gives a temperature coefficient."""
    texts = read_cards(paths)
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


def card_coefficients(model, paths):
    """tc1 and tc2 of the .model card inside the model's subcircuit, 0 where not given."""
    body = subcircuit_text(model, read_cards(paths))
    if body is None:
        raise ResistorError(f"no subcircuit {model} in {', '.join(str(p) for p in paths)}")

    # Join the card's continuation lines and drop comments
    lines = []
    for raw in body.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cards = [line for line in lines if line.lower().startswith(".model")]
    if len(cards) != 1:
        raise ResistorError(f"{model} holds {len(cards)} .model cards, not 1")

    # Read the coefficients as plain numbers
    coefficients = {"tc1": 0.0, "tc2": 0.0}
    for name, value in CARD_COEFFICIENT.findall(cards[0]):
        try:
            coefficients[name.lower()] = float(value)
        except ValueError:
            raise ResistorError(f"{model}: {name} = {value} on its card is not a number") \
                from None
    return coefficients["tc1"], coefficients["tc2"]


def card_drift(tc1, tc2):
    """Relative change of the body's resistance from cold to hot by the card, about 27 C."""
    return (tc1 * (HOT_C - COLD_C)
            + tc2 * ((HOT_C - NOMINAL_C) ** 2 - (COLD_C - NOMINAL_C) ** 2))


# Simulation

def deck_text(model, library, profile=PROFILES["sky130"]):
    lines = [f"* {model} segment, {profile.segment}, noise and drift",
             f'.lib "{library}" {profile.section}',
             f"X1 a 0 0 {model} {profile.segment}",
             f"I1 0 a DC {BIAS_A:g} AC 1",
             ".control"]
    for label, celsius in (("nominal", NOMINAL_C), ("cold", COLD_C), ("hot", HOT_C)):
        lines += [f"option temp={celsius:g}", "op", f"let r_{label} = v(a) / {BIAS_A:g}",
                  f"print r_{label}"]
    lines += [f"option temp={NOMINAL_C:g}"]
    if profile.noise_bias_a != BIAS_A:
        lines += [f"alter i1 dc = {profile.noise_bias_a:g}"]
    lines += [f"noise v(a) I1 dec 10 {NOISE_HZ:g} {10 * NOISE_HZ:g}",
              "setplot previous", "let density = onoise_spectrum[0]", "print density",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(model, folder, library, profile=PROFILES["sky130"]):
    Path(folder).mkdir(parents=True, exist_ok=True)
    deck = Path(folder) / f"{model}.spice"
    deck.write_text(deck_text(model, library, profile))
    if profile.kit_spiceinit:
        kit = kits.load(profile.kit)
        log = run(deck, folder, spiceinit=kit.spiceinit(), environment=kit.environment())
    else:
        log = run(deck, folder)
    return printed_values(log, ("r_nominal", "r_cold", "r_hot", "density"))


# Judgement

def judge(values, drift_given, expected_drift=None):
    """Noise against 4kTR and drift over temperature; returns figures and the faults found.

    With expected_drift, the card's change from cold to hot, the drift must match it in sign
    and within DRIFT_TOLERANCE; without it, a drift given by the card must reach MIN_DRIFT.
    """
    resistance = values["r_nominal"]
    if not resistance > 0 or values["density"] < 0:
        raise ResistorError(f"resistance {resistance:g} ohm or noise {values['density']:g} V/rtHz "
                            "is not a physical value")
    expected = math.sqrt(4 * BOLTZMANN * (NOMINAL_C + 273.15) * resistance)
    noise_ratio = values["density"] / expected
    change = (values["r_hot"] - values["r_cold"]) / resistance
    drift = abs(change)
    faults = []
    if abs(noise_ratio - 1) > NOISE_TOLERANCE:
        faults.append(f"noise is {noise_ratio:.3f} of sqrt(4kTR)")
    figures = {"resistance_ohm": resistance, "noise_ratio": noise_ratio, "drift_pct": 100 * drift}
    if expected_drift is not None:
        figures["drift_pct"] = 100 * change
        figures["card_drift_pct"] = 100 * expected_drift
        if abs(change - expected_drift) > max(DRIFT_TOLERANCE * abs(expected_drift),
                                              DRIFT_FLOOR):
            faults.append(f"resistance moves {100 * change:.3f} % from {COLD_C:g} C to "
                          f"{HOT_C:g} C where its card gives {100 * expected_drift:.3f} %")
    elif drift_given and drift < MIN_DRIFT:
        faults.append(f"resistance moves {100 * drift:.3f} % from {COLD_C:g} C to {HOT_C:g} C "
                      "although the model card gives a temperature coefficient")
    return figures, faults


def kit_paths(profile, pdk_root=None, library=None):
    """The model library to simulate and the files that hold the resistor cards."""
    if library is not None:
        library = Path(library)
        if not library.is_file():
            raise ResistorError(f"no model library at {library}")
        return library, [library]
    if profile.kit == "sky130":
        library = kit_library(pdk_root)
        return library, [library.parent / name for name in MODEL_FILES]
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    library = root / SG13G2_LIBRARY
    if not library.is_file():
        raise ResistorError(f"no ihp-sg13g2 resistor library at {library}")
    return library, [library.parent / name for name in SG13G2_CARDS]


def check(netlist, folder, pdk_root=None, kit=None, library=None):
    profile = choose_profile(netlist, kit)
    models = models_in(netlist, profile)
    library, cards = kit_paths(profile, pdk_root, library)
    report = []
    for model in models:
        values = simulate(model, folder, library, profile)
        if profile.card_drift:
            figures, faults = judge(values, True, card_drift(*card_coefficients(model, cards)))
        else:
            figures, faults = judge(values, gives_drift(model, cards))
        report.append((model, figures, faults))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kisaro.bench.resistors",
                                     description="Check the noise and drift of every resistor "
                                     "model that a netlist uses.")
    parser.add_argument("netlist")
    parser.add_argument("--dir", help="run folder (default: a temporary folder)")
    parser.add_argument("--kit", help="sky130 or sg13g2 (default: the kit whose resistors the "
                                      "netlist uses)")
    parser.add_argument("--library", help="model library in place of the kit's, with the "
                                          "kit's section (tt or res_typ)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.dir:
            report = check(arguments.netlist, arguments.dir, kit=arguments.kit,
                           library=arguments.library)
        else:
            with tempfile.TemporaryDirectory() as folder:
                report = check(arguments.netlist, folder, kit=arguments.kit,
                               library=arguments.library)
    except (ResistorError, SpiceError, kits.KitError) as error:
        print(f"kisaro.bench.resistors: error: {error}", file=sys.stderr)
        return 1

    failed = 0
    for model, figures, faults in report:
        card = ""
        if "card_drift_pct" in figures:
            card = f" (card {figures['card_drift_pct']:.3f} %)"
        print(f"{model}: {figures['resistance_ohm']:.6g} ohm, noise {figures['noise_ratio']:.4f} "
              f"of sqrt(4kTR), drift {figures['drift_pct']:.3f} %{card}")
        for fault in faults:
            print(f"{model}: rejected, {fault}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
