"""Device model and noise spectra against hand calculations."""

import math

import numpy as np
import pytest

from kisaro import model, noise
from tests.measure_cli import BOLTZMANN, TEMPERATURE

# A device with round constants, not fitted to any kit
DEVICE = model.Device(length=0.5e-6, vth=0.4, esat=4e6, vsat=1e5, cox=8e-3, cov=0.3e-9,
                      cgdo=0.25e-9, n=1.3, alpha=0.8, gamma=0.9, delta=1.2, c=0.4,
                      kf=2e-25, af=1.0)


def test_equation_1_by_hand():
    # 2 * 42 uW / (1.2 V * 0.5 um * 4 V/um) = 35 uS, times 1.25 / (0.5 * 1.5) = 58.33 uS
    assert model.gm_strong(42e-6, 1.2, 0.5e-6, 4e6, 0.5) == pytest.approx(58.333e-6, rel=1e-4)


def test_equation_2_by_hand():
    # 2/3 * 42 uW / (1.2 V * 1e5 m/s * 4e6 V/m) = 5.833e-17 F, times 1.5 / 0.25 = 0.35 fF
    assert model.cgs_strong(42e-6, 1.2, 1e5, 4e6, 0.5) == pytest.approx(0.35e-15, rel=1e-4)


def test_equation_2_is_two_thirds_of_the_gate_area():
    rho, width = 0.7, 20e-6
    current = model.current(DEVICE, rho, width)
    gate = 2 / 3 * width * DEVICE.length * DEVICE.cox
    assert model.cgs_strong(current, 1.0, DEVICE.vsat, DEVICE.esat, rho) == pytest.approx(gate)


def test_strong_inversion_follows_equations_1_and_2():
    rho, width = 5.0, 20e-6
    current = model.current(DEVICE, rho, width)
    strong_gm = model.gm_strong(current, 1.0, DEVICE.length, DEVICE.esat, rho)
    strong_cgs = model.cgs_strong(current, 1.0, DEVICE.vsat, DEVICE.esat, rho)
    assert model.gm(DEVICE, rho, current) == pytest.approx(strong_gm, rel=1e-9)
    intrinsic = model.cgs(DEVICE, rho, current, width) - DEVICE.cov * width
    assert intrinsic == pytest.approx(strong_cgs, rel=0.01)


def test_weak_inversion_limit():
    rho, width = 1e-4, 20e-6
    current = model.current(DEVICE, rho, width)
    ut = BOLTZMANN * TEMPERATURE / model.CHARGE
    assert model.gm(DEVICE, rho, current) / current == pytest.approx(1 / (1.3 * ut), rel=0.005)
    # Intrinsic gate capacitance falls to the depletion share (n - 1)/n of W L Cox
    intrinsic = model.cgs(DEVICE, rho, current, width) - DEVICE.cov * width
    depletion = 0.3 / 1.3 * width * DEVICE.length * DEVICE.cox
    assert intrinsic == pytest.approx(depletion, rel=0.01)


def test_gm_is_the_slope_of_the_current_law():
    width, vgs, step = 20e-6, np.array([0.25, 0.4, 0.7]), 1e-6
    rho = model.rho_from_vgs(DEVICE, vgs)
    slope = (model.current(DEVICE, model.rho_from_vgs(DEVICE, vgs + step), width)
             - model.current(DEVICE, model.rho_from_vgs(DEVICE, vgs - step), width)) / (2 * step)
    assert model.gm(DEVICE, rho, model.current(DEVICE, rho, width)) == pytest.approx(slope,
                                                                                     rel=1e-6)


def test_current_law_round_trips():
    rho = np.array([0.01, 0.3, 8.0])
    current = model.current(DEVICE, rho, 40e-6)
    assert model.rho_from_current(DEVICE, current, 40e-6) == pytest.approx(rho, rel=1e-9)
    assert model.rho_from_vgs(DEVICE, model.vgs(DEVICE, rho)) == pytest.approx(rho, rel=1e-9)
    # Strong inversion: Vgs - Vth = rho L Esat
    assert model.vgs(DEVICE, 8.0) == pytest.approx(0.4 + 8.0 * 2.0, rel=1e-9)


def test_saturation_voltage_limits():
    ut = BOLTZMANN * TEMPERATURE / model.CHARGE
    long_device = DEVICE.at(esat=1e12)
    assert model.vdsat(long_device, 1e-9) == pytest.approx(4 * ut, rel=1e-3)
    # Strong inversion, no velocity limit: Veff / n, within the 3 Ut of the joining form
    rho = 0.5 / (long_device.length * long_device.esat)
    assert model.vdsat(long_device, rho) == pytest.approx(0.5 / 1.3 + 3 * ut, rel=0.01)


# Spectra

def transistor(**changes):
    values = dict(gm=1e-3, cgs=0.5e-12, cgd=0.05e-12, cgs_intrinsic=0.4e-12, drain_factor=0.9,
                  alpha=0.8, delta=1.2, c=0.4, kf=2e-25, af=1.0, cox=8e-3, area=100e-12,
                  temperature=TEMPERATURE)
    return noise.Transistor(**{**values, **changes})


def test_drain_noise_by_hand():
    # 4 * 1.380649e-23 * 300.15 * 0.9 * 1e-3 = 1.4918e-23 A^2/Hz
    assert noise.drain_thermal(transistor()) == pytest.approx(1.4918e-23, rel=1e-4)


def test_gate_noise_by_hand():
    # 4kT * 1.2 * 0.8 * (2 pi 1e7 * 0.4e-12)^2 / (5e-3) = 1.6575e-20 * 0.96 * 6.3165e-7 / 5e-3
    expected = 4 * BOLTZMANN * TEMPERATURE * 0.96 * (2 * math.pi * 1e7 * 0.4e-12) ** 2 / 5e-3
    assert expected == pytest.approx(2.0103e-27, rel=1e-4)
    assert noise.gate_induced(transistor(), 1e7) == pytest.approx(expected, rel=1e-9)


def test_flicker_by_hand():
    # 2e-25 / (8e-3 * 100e-12 * 1e3) = 2.5e-13 V^2/Hz at 1 kHz
    assert noise.gate_flicker(transistor(), 1e3) == pytest.approx(2.5e-13, rel=1e-9)


def test_input_referred_series_noise():
    front = noise.FrontEnd(cdet=2e-12, cf=0.1e-12)
    device = transistor(delta=0.0, kf=0.0)
    cin = 2e-12 + 0.5e-12 + 0.05e-12 + 0.1e-12
    expected = 4 * BOLTZMANN * TEMPERATURE * 0.9 / 1e-3 * (2 * math.pi * 1e6 * cin) ** 2
    assert noise.input_current(device, front, 1e6) == pytest.approx(expected, rel=1e-9)


def test_correlation_lowers_the_noise():
    front = noise.FrontEnd(cdet=2e-12)
    parts = noise.terms(transistor(), front, 1e7)
    assert parts["correlation"] == pytest.approx(
        -2 * 0.4 * math.sqrt(parts["gate"] * parts["series"]), rel=1e-12)
    assert noise.input_current(transistor(c=0.0), front, 1e7) > noise.input_current(
        transistor(), front, 1e7)


def test_parallel_noise_by_hand():
    # 2q * (1 nA + 0.5 nA) + 4kT / 40 MOhm = 4.8065e-28 + 4.1449e-28 A^2/Hz
    front = noise.FrontEnd(cdet=2e-12, leakage=-1e-9, feedback_current=0.5e-9,
                           feedback_resistance=40e6, temperature=TEMPERATURE)
    assert front.parallel_noise() == pytest.approx(8.9514e-28, rel=1e-4)
