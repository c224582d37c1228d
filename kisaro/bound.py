"""Matched filter bound and CR-RC ENC against the detector's charge pulse."""

import numpy as np

from kisaro.model import CHARGE

PULSE_WIDTH = 10e-9
BAND = (1e3, 1e9)
BOUND_BAND = (1.0, 1e11)
POINTS_PER_DECADE = 40
FLAT_TOLERANCE = 0.01


def frequencies(band, points_per_decade=POINTS_PER_DECADE):
    """A log-spaced grid with an even number of intervals, for Simpson's rule."""
    low, high = band
    intervals = 2 * int(np.ceil(points_per_decade * np.log10(high / low) / 2))
    return np.logspace(np.log10(low), np.log10(high), intervals + 1)


def integrate(values, frequency):
    """Simpson's rule of values over f on a log grid, along the last axis."""
    logs = np.log(frequency)
    step = logs[1] - logs[0]
    weights = np.ones(len(frequency))
    weights[1:-1:2] = 4
    weights[2:-1:2] = 2
    return np.sum(values * frequency * weights, axis=-1) * step / 3


def pulse_spectrum(frequency, width=PULSE_WIDTH):
    """|P(f)|^2 of a unit charge delivered as a rectangular current of the given width."""
    return np.sinc(np.asarray(frequency) * width) ** 2


def matched_filter_enc(spectrum, frequency, width=PULSE_WIDTH):
    """ENC of the matched filter bound, in electrons, for a one-sided input noise spectrum.

    The bound is ENC^2 = 1 / (integral |P|^2 / Sn dw / 2 pi over all w), which for a
    one-sided spectrum is 1 / (4 integral |P|^2 / Sn df over f > 0). The grid's lowest
    frequency must be low enough that the spectrum is flat below it.
    """
    return matched_filter_span(spectrum, frequency, None, width)[0]


def matched_filter_span(spectrum, frequency, parallel, width=PULSE_WIDTH):
    """The bound, and the least it can be whatever the spectrum does below the grid.

    Below the grid's lowest frequency the bound takes the spectrum as flat at its value
    there. Every other term of the input noise rises with frequency, so the spectrum below
    lies between that value and the flat parallel noise; with the parallel noise alone below
    the grid, the bound is the least it can be. Without parallel noise that least is zero.
    """
    ratio = pulse_spectrum(frequency, width) / spectrum
    inside = integrate(ratio, frequency)
    held = 1 / np.sqrt(4 * (inside + ratio[..., 0] * frequency[0])) / CHARGE
    if parallel is None:
        return held, None
    with np.errstate(divide="ignore"):
        floor = pulse_spectrum(frequency[0], width) / np.asarray(parallel, dtype=float)
    least = 1 / np.sqrt(4 * (inside + floor * frequency[0])) / CHARGE
    return held, least


def decided(held, least):
    """Whether the grid's lowest frequency leaves the bound within FLAT_TOLERANCE."""
    return least >= (1 - FLAT_TOLERANCE) * held


def shaping_time(peaking_time, width=PULSE_WIDTH):
    """tau of a CR-RC whose response to the pulse peaks peaking_time after its start."""
    if not 0 < width < peaking_time:
        raise ValueError(f"peaking time {peaking_time} s must exceed the pulse width {width} s")
    return -width / np.log1p(-width / peaking_time)


def crrc_peak(tau, width=PULSE_WIDTH):
    """Peak of the CR-RC output for a unit charge on a unit feedback capacitor."""
    def step(t):
        return tau * (1 - np.exp(-t / tau) * (1 + t / tau))
    if width == 0:
        return np.exp(-1.0)
    t = width / -np.expm1(-width / tau)
    return (step(t) - step(t - width)) / width


def crrc_weight(frequency, tau):
    """|H(f)|^2 / w^2 of a CR-RC after an ideal integrator, per unit feedback capacitance."""
    omega_tau = 2 * np.pi * np.asarray(frequency) * tau
    return tau**2 / (1 + omega_tau**2) ** 2


def crrc_enc(spectrum, frequency, peaking_time, width=PULSE_WIDTH):
    """ENC of an ideal CR-RC shaper of the given peaking time, in electrons."""
    tau = shaping_time(peaking_time, width)
    noise = integrate(spectrum * crrc_weight(frequency, tau), frequency)
    return np.sqrt(noise) / crrc_peak(tau, width) / CHARGE
