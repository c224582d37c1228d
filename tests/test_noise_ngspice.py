"""Kisaro's input noise and ENC against ngspice .noise of the same device."""

import numpy as np
import pytest

from kisaro import bound, fit, kits, model, noise, spice, sweep
from kisaro.spice import read_columns

CDET, CF, TPEAK = 2e-12, 0.1e-12, 200e-9
FEEDBACK = 20 * TPEAK / CF
# Near the optimum of each kit at 42 uW (35 uA at 1.2 V)
DEVICES = {"sky130": (120e-6, 0.25e-6, 12), "sg13g2": (250e-6, 0.16e-6, 50)}
CURRENT = 35e-6


def input_noise_deck(kit, width, length, fingers):
    """The device with the detector and Cf at its gate, biased through the feedback resistor.

    With a current source as the .noise input, inoise is the equivalent input current.
    """
    return "\n".join([
        f"* input noise of {kit.model}", kit.include(kit.value("fit", "corner")), ".temp 27",
        kit.instance("XM1", ["d", "g", "0", "0"], width, length, fingers),
        "Vb b 0 DC 0", f"Rf b g {FEEDBACK:g}", f"Cdet g 0 {CDET:g}", f"Cf g 0 {CF:g}",
        "Iin 0 g DC 0 AC 1", "Vd dd 0 DC 0.6", "Vs dd d DC 0", "Hs out 0 Vs 1",
        ".control", f"dc Vb 0 {kit.vsupply:g} 0.0005",
        f"meas dc vb_found find v(g) when i(Vs)={CURRENT:.9g}", "alter Vb dc = $&vb_found",
        "noise v(out) Iin dec 40 1k 1g", "setplot previous", "set wr_singlescale",
        "set wr_vecnames", "option numdgt=10", "let s = inoise_spectrum * inoise_spectrum",
        "wrdata input.txt s", ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("name", sorted(DEVICES))
def test_enc_of_the_model_matches_ngspice(name, tmp_path):
    kit = kits.load(name)
    width, length, fingers = DEVICES[name]
    deck = tmp_path / "input.spice"
    deck.write_text(input_noise_deck(kit, width, length, fingers))
    spice.run(deck, tmp_path, spiceinit=kit.spiceinit(), environment=kit.environment())
    table = read_columns(tmp_path / "input.txt", "frequency", "s")
    frequency, simulated = np.array(table["frequency"]), np.array(table["s"])

    device = sweep.device_at(fit.load(kit.fit_file)["lengths"], length)
    rho = model.rho_from_current(device, CURRENT, width)
    transistor = noise.Transistor.at_bias(device, rho, CURRENT, width)
    front = noise.FrontEnd(cdet=CDET, cf=CF, feedback_resistance=FEEDBACK)
    predicted = noise.input_current(transistor, front, frequency)

    crrc = bound.crrc_enc(predicted, frequency, TPEAK) / bound.crrc_enc(simulated, frequency,
                                                                        TPEAK)
    mfb = bound.matched_filter_enc(predicted, frequency) / bound.matched_filter_enc(simulated,
                                                                                    frequency)
    band = (frequency >= 1e3) & (frequency <= 1e8)
    worst = np.max(np.abs(predicted[band] / simulated[band] - 1))
    print(f"{name}: ENC_crrc model/ngspice {crrc:.4f}, ENC_mfb {mfb:.4f}, "
          f"spectrum 1 kHz to 100 MHz within {100 * worst:.1f} %")
    assert crrc == pytest.approx(1, abs=0.06)
    assert mfb == pytest.approx(1, abs=0.06)
    assert worst < 0.12
