"""Bench measurements against hand calculations."""

import math
from pathlib import Path

import pytest

from measure_cli import (
    BOLTZMANN,
    ELEMENTARY_CHARGE,
    TEMPERATURE,
    log_simpson,
    run_measure,
    simulate,
)

from kisaro.bench.measure import integrated_noise, pulse_peak
from kisaro.spice import MeasureError, read_columns

CASES = Path(__file__).resolve().parent / "cases" / "measure"

T0 = 100e-9
WIDTH = 10e-9
TAU = 40e-9
C_IN = 1e-12
R_PARALLEL = 100e6
BEND = 10.0
CHARGES = [0, 2, 4, 6, 8, 10, 12, 14, 16, 18, 20]

R_KTC = 10e3
C_KTC = 1e-12

SUPPLY = 1.8
RAMP = 1e-6
TAU_SETTLE = 1e-6
STOP = 10e-6


# Closed forms

def crrc_peak():
    # Convolve a charge spread evenly over WIDTH with the step response (t / TAU) exp(-t / TAU)
    peak_time = WIDTH / (1 - math.exp(-WIDTH / TAU))
    late = peak_time - WIDTH
    per_volt = (
        (TAU + late) * math.exp(-late / TAU) - (TAU + peak_time) * math.exp(-peak_time / TAU)
    ) / WIDTH
    return peak_time, per_volt * 1e-15 / C_IN


def line_fit(charges, amplitudes):
    count = len(charges)
    mean_charge = sum(charges) / count
    mean_amplitude = sum(amplitudes) / count
    spread = sum((q - mean_charge) ** 2 for q in charges)
    covariance = sum((q - mean_charge) * (a - mean_amplitude) for q, a in zip(charges, amplitudes))
    slope = covariance / spread
    return slope, mean_amplitude - slope * mean_charge


def bent_inl_percent():
    _, per_fc = crrc_peak()
    amplitudes = [per_fc * q + BEND * (per_fc * q) ** 2 for q in CHARGES]
    slope, intercept = line_fit(CHARGES, amplitudes)
    deviation = max(abs(a - slope * q - intercept) for q, a in zip(CHARGES, amplitudes))
    return 100 * deviation / amplitudes[-1]


def parallel_noise_density():
    return 4 * BOLTZMANN * TEMPERATURE / R_PARALLEL


def crrc_noise_power():
    return parallel_noise_density() * TAU / (8 * C_IN**2)


def crrc_enc_electrons():
    return math.sqrt(parallel_noise_density() * TAU * math.e**2 / 8) / ELEMENTARY_CHARGE


def crrc_noise_gain(frequency):
    s = 2j * math.pi * frequency
    return abs(1 / (s * C_IN) * s * TAU / (1 + s * TAU) ** 2) ** 2



def settle_error(time):
    lag = SUPPLY * TAU_SETTLE / RAMP * (math.exp(RAMP / TAU_SETTLE) - 1)
    return lag * math.exp(-time / TAU_SETTLE)


def settle_mean_error(hold):
    start = STOP - hold
    return settle_error(start) * TAU_SETTLE * (1 - math.exp(-hold / TAU_SETTLE)) / hold


# Simulations

@pytest.fixture(scope="module")
def pulse_sets(tmp_path_factory):
    sets = {}
    for name, sense, bend in (("falling", -1, 0), ("rising", 1, 0), ("bent", 1, BEND)):
        folder = tmp_path_factory.mktemp(name)
        simulate(CASES / "crrc_pulse.spice", folder, sense=sense, bend=bend)
        sets[name] = [folder / f"q{q}.dat" for q in CHARGES]
    return sets


@pytest.fixture(scope="module")
def shaper_noise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("crrc_noise")
    simulate(CASES / "crrc_noise.spice", folder)
    return folder / "spectrum.dat", folder / "q1.dat"


@pytest.fixture(scope="module")
def settle_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_settle")
    simulate(CASES / "rc_settle.spice", folder)
    return folder / "settle.dat"


# Pulse peak

@pytest.mark.parametrize("name, polarity", [("falling", -1), ("rising", 1)])
def test_peak_of_crrc_pulse(pulse_sets, name, polarity):
    data = read_columns(pulse_sets[name][CHARGES.index(10)], "time", "v(out)")
    peak_time, per_fc = crrc_peak()
    print(f"* {name}: closed form {10 * per_fc * 1e3:.5g} mV after {peak_time * 1e9:.5g} ns")

    # Check the sense of the simulated pulse
    assert polarity * max(data["v(out)"], key=abs) > 0

    amplitude, measured_time = pulse_peak(data["time"], data["v(out)"], T0, polarity)
    print(f"* {name}: measured {amplitude * 1e3:.5g} mV after {measured_time * 1e9:.5g} ns")
    assert amplitude == pytest.approx(10 * per_fc, rel=0.01)
    assert measured_time == pytest.approx(peak_time, rel=0.01)

    # Measure with the opposite sense, where only the undershoot of the 1 ms input leak
    # remains, and it still grows when the record ends
    with pytest.raises(MeasureError, match="has not peaked within the record"):
        pulse_peak(data["time"], data["v(out)"], T0, -polarity)


# Gain and INL

def test_gain_of_linear_shaper(pulse_sets):
    peak_time, per_fc = crrc_peak()
    delta_per_fc = math.exp(-1) * 1e-15 / C_IN
    print(f"* closed form {per_fc * 1e3:.5g} mV/fC, {delta_per_fc * 1e3:.5g} mV/fC for a delta")
    result, figures = run_measure(
        "pulse", "--t0", T0, "--polarity", -1, "--files", *pulse_sets["falling"],
        "--charges", *CHARGES,
    )
    assert result.returncode == 0, result.stderr
    assert figures["gain_mv_fc"] == pytest.approx(per_fc * 1e3, rel=1e-3)
    assert figures["gain_mv_fc"] == pytest.approx(delta_per_fc * 1e3, rel=0.01)
    assert figures["tpeak_ns"] == pytest.approx(peak_time * 1e9, rel=0.01)
    assert figures["amp20_mv"] == pytest.approx(20 * per_fc * 1e3, rel=0.01)
    assert figures["inl_pct"] < 0.05


def test_inl_of_bent_shaper(pulse_sets):
    expected = bent_inl_percent()
    print(f"* closed form INL {expected:.5g} %")
    result, figures = run_measure(
        "pulse", "--t0", T0, "--polarity", 1, "--files", *pulse_sets["bent"], "--charges", *CHARGES
    )
    assert result.returncode == 0, result.stderr
    assert figures["inl_pct"] == pytest.approx(expected, rel=0.01)


# Noise and ENC

def test_ktc_noise(tmp_path):
    simulate(CASES / "rc_noise.spice", tmp_path)
    data = read_columns(tmp_path / "spectrum.dat", "frequency", "onoise_spectrum")
    measured = integrated_noise(data["frequency"], data["onoise_spectrum"], 1e3, 10e9)

    # Compare with kT/C and with the same power cut to the band
    full = math.sqrt(BOLTZMANN * TEMPERATURE / C_KTC)
    corner = 1 / (2 * math.pi * R_KTC * C_KTC)
    part = 2 / math.pi * (math.atan(10e9 / corner) - math.atan(1e3 / corner))
    print(f"* measured {measured * 1e6:.5g} uV rms, kT/C gives {full * 1e6:.5g} uV rms")
    assert measured == pytest.approx(full, rel=0.02)
    assert measured == pytest.approx(full * math.sqrt(part), rel=2e-3)


def test_crrc_noise_closed_form():
    numeric = log_simpson(lambda f: parallel_noise_density() * crrc_noise_gain(f), 1e-3, 1e12, 6000)
    closed = crrc_noise_power()
    print(f"* numeric {math.sqrt(numeric) * 1e6:.6g} uV rms, closed form {math.sqrt(closed) * 1e6:.6g}")
    assert numeric == pytest.approx(closed, rel=1e-4)
    per_electron = math.exp(-1) * ELEMENTARY_CHARGE / C_IN
    assert math.sqrt(numeric) / per_electron == pytest.approx(crrc_enc_electrons(), rel=1e-4)


def test_enc_of_parallel_noise(shaper_noise):
    spectrum, pulse = shaper_noise
    result, figures = run_measure(
        "noise", "--t0", T0, "--polarity", 1, "--spectrum", spectrum, "--pulse", pulse,
        "--band", 1e3, 1e9,
    )
    assert result.returncode == 0, result.stderr
    _, per_fc = crrc_peak()
    noise = math.sqrt(crrc_noise_power())
    print(f"* closed form {noise * 1e6:.5g} uV rms, ENC {crrc_enc_electrons():.5g} e")
    assert figures["noise_uv"] == pytest.approx(noise * 1e6, rel=0.01)
    assert figures["amp1_mv"] == pytest.approx(per_fc * 1e3, rel=0.01)
    assert figures["enc_e"] == pytest.approx(crrc_enc_electrons(), rel=0.01)


# Settling

@pytest.mark.parametrize(
    "hold, half_width, expected",
    [
        (STOP - RAMP - 5 * TAU_SETTLE, 10e-3, 1),
        (STOP - RAMP - 2 * TAU_SETTLE, 10e-3, 0),
        (STOP - RAMP - 5 * TAU_SETTLE, 1.05 * settle_error(RAMP + 5 * TAU_SETTLE), 1),
        (STOP - RAMP - 5 * TAU_SETTLE, 0.95 * settle_error(RAMP + 5 * TAU_SETTLE), 0),
    ],
    ids=["after_5_tau", "after_2_tau", "above_error", "below_error"],
)
def test_settling_of_rc(settle_file, hold, half_width, expected):
    remaining = settle_error(STOP - hold)
    print(f"* error {remaining * 1e3:.4g} mV when the hold starts, window +-{half_width * 1e3:.4g} mV")
    result, figures = run_measure(
        "startup", "--hold", hold, "--window", "v(out)", SUPPLY - half_width, SUPPLY + half_width,
        "--files", settle_file,
    )
    assert result.returncode == 0, result.stderr
    assert figures["settled"] == expected
    assert SUPPLY - figures["settle_out"] == pytest.approx(settle_mean_error(hold), rel=0.02)


# Broken simulations

@pytest.mark.parametrize(
    "old, new, message",
    [
        ("C1 out 0 10p", "XC1 out 0 missing_cell", "file not found"),
        ("set wr_vecnames\n", "", "column names"),
        ("settle.dat v(out)", "settle.dat v(vdd)", "no column v(out)"),
    ],
    ids=["deck_error", "no_header", "wrong_vector"],
)
def test_cli_rejects_broken_settle_run(tmp_path, old, new, message):
    text = (CASES / "rc_settle.spice").read_text()
    assert old in text
    deck = tmp_path / "broken.spice"
    deck.write_text(text.replace(old, new))
    simulate(deck, tmp_path, check=False)
    result, figures = run_measure(
        "startup", "--hold", 4e-6, "--window", "v(out)", 1.79, 1.81,
        "--files", tmp_path / "settle.dat",
    )
    assert result.returncode == 1
    assert message in result.stderr
    assert figures == {}


def test_cli_rejects_missing_spectrum(tmp_path):
    text = (CASES / "crrc_noise.spice").read_text()
    assert "setplot noise1\n" in text
    deck = tmp_path / "broken.spice"
    deck.write_text(text.replace("setplot noise1\n", ""))
    simulate(deck, tmp_path, check=False)
    assert (tmp_path / "q1.dat").exists()
    result, figures = run_measure(
        "noise", "--t0", T0, "--polarity", 1, "--spectrum", tmp_path / "spectrum.dat",
        "--pulse", tmp_path / "q1.dat", "--band", 1e3, 1e9,
    )
    assert result.returncode == 1
    assert "file not found" in result.stderr
    assert figures == {}
