"""Noise and drift of the resistor models that the channel uses."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kisaro.bench.resistors import (BOLTZMANN, DRIFT_FLOOR, DRIFT_TOLERANCE, MIN_DRIFT,
                                    NOISE_TOLERANCE, NOMINAL_C, PROFILES, ResistorError,
                                    card_coefficients, card_drift, judge, models_in)
from kisaro.spice import SpiceError, printed_values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "resistors"
RESISTANCE = 10e3


def run_check(netlist, folder, *options):
    print(f"* python3 -m kisaro.bench.resistors {netlist} {' '.join(options)}")
    result = subprocess.run([sys.executable, "-m", "kisaro.bench.resistors", str(netlist),
                             "--dir", str(folder), *options], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    print(result.stdout)
    return result


def values(noise_ratio=1.0, drift=0.01):
    density = noise_ratio * math.sqrt(4 * BOLTZMANN * (NOMINAL_C + 273.15) * RESISTANCE)
    return {"r_nominal": RESISTANCE, "density": density,
            "r_cold": RESISTANCE * (1 - drift / 2), "r_hot": RESISTANCE * (1 + drift / 2)}


# The channel and the rejected case

def test_channel_resistors_pass(netlist, tmp_path):
    result = run_check(netlist, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if "of sqrt(4kTR)" in line]
    assert len(lines) == len(models_in(netlist)) >= 3
    assert "xhigh" not in result.stdout


def test_high_po_drift_matches_its_model_card(tmp_path):
    # The body's card gives tc1 = 0.514e-3 and tc2 = 1.22e-6 about 30 C, so the body moves
    # 6.20 % from -40 C to 85 C; the head, which has no coefficient, dilutes that a little.
    tc1, tc2, nominal = 0.514e-3, 1.22e-6, 30.0
    body = tc1 * (85 - (-40)) + tc2 * ((85 - nominal) ** 2 - (-40 - nominal) ** 2)
    netlist = tmp_path / "one.spice"
    netlist.write_text("* one segment\nXR1 a b vss sky130_fd_pr__res_high_po_0p35 L=10\n")
    result = run_check(netlist, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    drift = float(result.stdout.split("drift ")[1].split(" %")[0])
    print(f"body by the card {100 * body:.2f} %, segment {drift:.2f} %")
    assert 0.85 * 100 * body < drift < 100 * body


def test_xhigh_po_is_rejected(tmp_path):
    result = run_check(CASES / "xhigh_po_0p35.spice", tmp_path)
    assert result.returncode == 1
    assert "sky130_fd_pr__res_xhigh_po_0p35: rejected, noise" in result.stdout
    assert "sky130_fd_pr__res_xhigh_po_0p35: rejected, resistance moves" in result.stdout


# Limits

@pytest.mark.parametrize("ratio, passes", [
    (1 - NOISE_TOLERANCE - 0.001, False), (1 - NOISE_TOLERANCE + 0.001, True),
    (1 + NOISE_TOLERANCE - 0.001, True), (1 + NOISE_TOLERANCE + 0.001, False),
])
def test_noise_tolerance(ratio, passes):
    figures, faults = judge(values(noise_ratio=ratio), drift_given=True)
    assert figures["noise_ratio"] == pytest.approx(ratio)
    assert (not faults) == passes


@pytest.mark.parametrize("drift, given, passes", [
    (MIN_DRIFT * 0.98, True, False), (MIN_DRIFT * 1.02, True, True), (0.0, False, True),
])
def test_drift_limit(drift, given, passes):
    figures, faults = judge(values(drift=drift), drift_given=given)
    assert figures["drift_pct"] == pytest.approx(100 * drift)
    assert (not faults) == passes


def test_drift_of_either_sign_counts():
    falling = values(drift=0.02)
    falling["r_cold"], falling["r_hot"] = falling["r_hot"], falling["r_cold"]
    _, faults = judge(falling, drift_given=True)
    assert not faults


def test_unphysical_values_fail():
    with pytest.raises(ResistorError):
        judge({**values(), "r_nominal": 0.0}, drift_given=True)
    with pytest.raises(ResistorError):
        judge({**values(), "density": -1e-9}, drift_given=True)


# Bad input

def test_missing_netlist_fails(tmp_path):
    result = run_check(tmp_path / "absent.spice", tmp_path / "run")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("* no resistor\n.subckt none a b\nC1 a b 1p\n.ends\n", "no sky130_fd_pr__res_ instance"),
    ("* no such model\nXR1 a b vss sky130_fd_pr__res_nokit_0p35 L=10\n", "ngspice failed"),
])
def test_netlist_that_cannot_be_checked_fails(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    result = run_check(netlist, tmp_path / "run")
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("log, message", [
    ("r_nominal = 1e4\n", "no value printed"),
    ("r_nominal = 1e4\nr_nominal = 2e4\n", "printed twice"),
    ("r_nominal = abc\n", "not a number"),
    ("r_nominal = nan\n", "not finite"),
])
def test_garbled_simulator_output_fails(log, message):
    with pytest.raises(SpiceError, match=message):
        printed_values(log, ("r_nominal", "density"))


# SG13G2

SG13G2 = PROFILES["sg13g2"]
SG13G2_CARDS = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib")


def figures_of(line):
    """Noise ratio, drift and the card's drift of one output line of the check."""
    noise = float(line.split("noise ")[1].split(" of")[0])
    drift = float(line.split("drift ")[1].split(" %")[0])
    card = float(line.split("(card ")[1].split(" %")[0])
    return noise, drift, card


def test_rppd_card_of_the_kit():
    # tc1 = 170 ppm/K and tc2 = 0.4 ppm/K2 about 27 C: 170e-6 * 125 + 0.4e-6 * (58^2 - 67^2)
    tc1, tc2 = card_coefficients("rppd", [SG13G2_CARDS])
    assert (tc1, tc2) == (170e-6, 0.4e-6)
    assert card_drift(tc1, tc2) == pytest.approx(0.02125 - 0.00045, rel=1e-12)


def test_rppd_segment_passes(tmp_path):
    result = run_check(CASES / "rppd_segment.spice", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("rppd:")]
    assert len(lines) == 1
    noise, drift, card = figures_of(lines[0])
    print(f"rppd: noise {noise} of sqrt(4kTR), drift {drift} % against the card's {card} %")
    assert noise == pytest.approx(1, abs=0.01)
    assert card == pytest.approx(2.080, abs=1e-3)
    assert drift == pytest.approx(card, rel=0.02)


def test_kit_resistors_of_sg13g2_pass(tmp_path):
    result = run_check(CASES / "sg13g2_three.spice", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    for model in ("rppd", "rhigh", "rsil"):
        line = next(line for line in result.stdout.splitlines() if line.startswith(model + ":"))
        noise, drift, card = figures_of(line)
        assert noise == pytest.approx(1, abs=0.01)
        assert drift == pytest.approx(card, rel=0.02)


def test_sg13g2_channel_resistors_pass(sg13g2_netlist, tmp_path):
    result = run_check(sg13g2_netlist, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if "of sqrt(4kTR)" in line]
    assert len(lines) == len(models_in(sg13g2_netlist, SG13G2)) >= 1
    assert any(line.startswith("rppd:") for line in lines)


def test_plain_resistors_without_noise_or_drift_are_rejected(tmp_path):
    result = run_check(CASES / "rppd_rhigh.spice", tmp_path, "--library",
                       str(CASES / "plain_resistors.lib"))
    assert result.returncode == 1
    assert "rppd: rejected, noise is 0.000 of sqrt(4kTR)" in result.stdout
    assert "rhigh: rejected, resistance moves 0.000 %" in result.stdout
    assert "rppd: rejected, resistance" not in result.stdout
    assert "rhigh: rejected, noise" not in result.stdout


# Limits of the drift against the card

@pytest.mark.parametrize("card", [0.0208, -0.29])
@pytest.mark.parametrize("factor, passes", [
    (1 - DRIFT_TOLERANCE - 0.001, False), (1 - DRIFT_TOLERANCE + 0.001, True),
    (1 + DRIFT_TOLERANCE - 0.001, True), (1 + DRIFT_TOLERANCE + 0.001, False),
])
def test_drift_against_the_card(card, factor, passes):
    figures, faults = judge(values(drift=card * factor), True, card)
    assert figures["drift_pct"] == pytest.approx(100 * card * factor)
    assert figures["card_drift_pct"] == pytest.approx(100 * card)
    assert (not faults) == passes


@pytest.mark.parametrize("card", [0.0208, -0.29])
def test_drift_of_the_wrong_sign_fails(card):
    _, faults = judge(values(drift=-card), True, card)
    assert faults and "where its card gives" in faults[0]


@pytest.mark.parametrize("drift, passes", [
    (DRIFT_FLOOR * 0.98, True), (DRIFT_FLOOR * 1.02, False),
    (-DRIFT_FLOOR * 0.98, True), (-DRIFT_FLOOR * 1.02, False),
])
def test_drift_where_the_card_gives_none(drift, passes):
    _, faults = judge(values(drift=drift), True, 0.0)
    assert (not faults) == passes


@pytest.mark.parametrize("ratio, passes", [
    (1 - NOISE_TOLERANCE - 0.001, False), (1 + NOISE_TOLERANCE + 0.001, False),
    (1 - NOISE_TOLERANCE + 0.001, True), (1 + NOISE_TOLERANCE - 0.001, True),
])
def test_noise_tolerance_with_the_card(ratio, passes):
    _, faults = judge(values(noise_ratio=ratio, drift=0.0208), True, 0.0208)
    assert (not faults) == passes


# SG13G2 input that cannot be checked

@pytest.mark.parametrize("model, message", [
    ("rppd", "tc1 = {slope} on its card is not a number"),
    ("rhigh", "holds 0 .model cards, not 1"),
    ("rsil", "holds 2 .model cards, not 1"),
    ("rnokit", "no subcircuit rnokit"),
])
def test_unreadable_cards_fail(model, message):
    with pytest.raises(ResistorError, match=re.escape(message)):
        card_coefficients(model, [CASES / "garbled_cards.lib"])


@pytest.mark.parametrize("netlist, options, message", [
    ("absent.spice", ["--kit", "sg13g2"], "cannot read"),
    ("garbled.spice", ["--kit", "sg13g2"], "cannot read"),
    ("garbled.spice", [], "cannot read"),
    ("xhigh_po_0p35.spice", ["--kit", "sg13g2"], "no rppd, rhigh or rsil instance"),
    ("rppd_segment.spice", ["--kit", "nokit"], "unknown kit 'nokit'"),
    ("both_kits.spice", [], "name the kit with --kit"),
    ("rppd_segment.spice", ["--library", "absent.lib"], "no model library at absent.lib"),
])
def test_sg13g2_input_that_cannot_be_checked_fails(tmp_path, netlist, options, message):
    result = run_check(CASES / netlist, tmp_path, *options)
    print(result.stderr)
    assert result.returncode == 1
    assert message in result.stderr
