"""Noise and drift of the resistor models that the channel uses."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from kisaro.bench.resistors import (BOLTZMANN, MIN_DRIFT, NOISE_TOLERANCE, NOMINAL_C,
                                    ResistorError, judge, models_in)
from kisaro.spice import SpiceError, printed_values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "resistors"
RESISTANCE = 10e3


def run_check(netlist, folder):
    print(f"* python3 -m kisaro.bench.resistors {netlist}")
    result = subprocess.run([sys.executable, "-m", "kisaro.bench.resistors", str(netlist),
                             "--dir", str(folder)], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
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
