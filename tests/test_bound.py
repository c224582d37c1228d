"""Matched filter bound and CR-RC ENC against closed forms."""

import math

import numpy as np
import pytest

from kisaro import bound
from kisaro.model import CHARGE

# White series voltage and parallel current noise at a 3 pF node
SERIES = 3e-9
PARALLEL = math.sqrt(2 * CHARGE * 1e-9)
CAPACITANCE = 3e-12
WIDE = bound.frequencies((1e-2, 1e13))


def white(frequency):
    return PARALLEL**2 + (SERIES * 2 * math.pi * frequency * CAPACITANCE) ** 2


def test_bound_of_a_short_pulse_is_the_cusp():
    # ENC^2 = e_n i_n C for a delta charge: sqrt(3e-9 * 1.7901e-14 * 3e-12) / q = 79.22 e-
    enc = bound.matched_filter_enc(white(WIDE), WIDE, width=1e-15)
    assert enc == pytest.approx(79.222, rel=1e-4)


def test_the_10_ns_pulse_raises_the_bound_a_little():
    short = bound.matched_filter_enc(white(WIDE), WIDE, width=1e-15)
    assert short < bound.matched_filter_enc(white(WIDE), WIDE) < 1.05 * short


def test_crrc_of_white_noise_by_closed_form():
    # ENC^2 = (e^2 / 8) (e_n^2 C^2 / tau + i_n^2 tau) for a delta charge
    tau = 200e-9
    expected = math.sqrt(math.e**2 / 8 * (SERIES**2 * CAPACITANCE**2 / tau
                                          + PARALLEL**2 * tau)) / CHARGE
    assert expected == pytest.approx(129.917, rel=1e-4)
    assert bound.crrc_enc(white(WIDE), WIDE, tau, width=1e-15) == pytest.approx(expected,
                                                                                 rel=1e-5)


def test_crrc_at_its_best_tau_is_1_36_times_the_bound():
    tau = SERIES * CAPACITANCE / PARALLEL
    ratio = bound.crrc_enc(white(WIDE), WIDE, tau, width=1e-15) / bound.matched_filter_enc(
        white(WIDE), WIDE, width=1e-15)
    assert ratio == pytest.approx(math.e / 2, rel=1e-4)


def test_shaping_time_puts_the_peak_at_the_peaking_time():
    tau = bound.shaping_time(200e-9)
    # Peak of the pulse's response where h(t) = h(t - T): t = T / (1 - exp(-T / tau))
    assert 10e-9 / -math.expm1(-10e-9 / tau) == pytest.approx(200e-9, rel=1e-12)
    times = np.linspace(150e-9, 250e-9, 100001)
    step = tau * (1 - np.exp(-times / tau) * (1 + times / tau))
    before = tau * (1 - np.exp(-(times - 10e-9) / tau) * (1 + (times - 10e-9) / tau))
    response = (step - before) / 10e-9
    assert times[np.argmax(response)] == pytest.approx(200e-9, abs=2e-12)
    assert bound.crrc_peak(tau) == pytest.approx(response.max(), rel=1e-9)


def test_peaking_time_not_longer_than_the_pulse_fails():
    with pytest.raises(ValueError, match="must exceed the pulse width"):
        bound.shaping_time(10e-9)


def test_crrc_integral_over_the_band_leaves_little_out():
    band = bound.frequencies(bound.BAND)
    inside = bound.crrc_enc(white(band), band, 200e-9)
    assert inside == pytest.approx(bound.crrc_enc(white(WIDE), WIDE, 200e-9), rel=0.01)


# The bound's lowest frequency

def test_least_bound_of_a_flat_grid_by_closed_form():
    # Flat 1e-30 A^2/Hz on 1 Hz to 1 kHz, 1e-31 of it parallel: the information is
    # 4 (999 / 1e-30 + 1 / 1e-30) held and 4 (999 / 1e-30 + 1 / 1e-31) at least
    grid = bound.frequencies((1.0, 1e3))
    held, least = bound.matched_filter_span(np.full(len(grid), 1e-30), grid, 1e-31, width=1e-15)
    expected_held = 1 / math.sqrt(4 * 1000 / 1e-30) / CHARGE
    expected_least = 1 / math.sqrt(4 * (999 / 1e-30 + 1 / 1e-31)) / CHARGE
    print(f"* held {held:.4f} e- ({expected_held:.4f}), least {least:.4f} e- "
          f"({expected_least:.4f})")
    assert held == pytest.approx(expected_held, rel=1e-4)
    assert least == pytest.approx(expected_least, rel=1e-4)


def test_without_parallel_noise_the_least_bound_is_zero():
    _, least = bound.matched_filter_span(white(WIDE) - PARALLEL**2, WIDE, 0.0)
    assert least == 0


@pytest.mark.parametrize("least, expected", [(99.01, True), (98.99, False)])
def test_decided_just_each_side_of_the_tolerance(least, expected):
    print(f"* least bound {least} e- under a bound of 100 e-: decided {expected}")
    assert bound.decided(100.0, least) == expected
