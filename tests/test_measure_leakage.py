"""Leakage, feedback and rate bench measurement tests."""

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

from kisaro.bench.measure import (
    BASELINE_WINDOW,
    MeasureError,
    current_name,
    decay_time,
    gain_error_percent,
    pulse_train,
)

CASES = Path(__file__).resolve().parent / "cases"

T0 = 100e-9
WIDTH = 10e-9
TAU = 200e-9
C_F = 0.1e-12
R_F = 50e6
TAU_F = R_F * C_F
BASE = 0.6
CSA = "v(xdut.co)"

CHARGE = 20.0
CURRENTS = [-2, -1, 0, 1, 2]
NAMES = ["m2", "m1", "0", "p1", "p2"]
LEAK = 1e-9

PERIOD = 20e-6
COUNT = 10
TRAIN_R_F = [50e6, 200e6]

LEAKAGE_FIGURES = (
    [f"gain_{name}na" for name in NAMES] + [f"co_{name}na_v" for name in NAMES] + ["gain_error_pct"]
)
FEEDBACK_FIGURES = ["decay_us", "tpeak_ns", "decay_ratio", "enc_1na_e", "shot_e"]
RATE_FIGURES = ["first_mv", "last_mv", "tenth_pct", "tenth_error_pct", "shift_mv", "co_max_v"]


# Files

def copy_record(source, target, change):
    lines = Path(source).read_text().splitlines()
    header, rows = change(lines[0].split(), [line.split() for line in lines[1:]])
    target.write_text("\n".join(" ".join(fields) for fields in [header, *rows]) + "\n")
    return target


def write_record(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{v:.12e}" for v in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def scale_pulse(factor):
    # Scale v(out) about the deck's 0.6 V baseline, so the pulse amplitude scales exactly
    def change(header, rows):
        column = header.index("v(out)")
        for row in rows:
            row[column] = f"{BASE + factor * (float(row[column]) - BASE):.12e}"
        return header, rows

    return change


def bench_arguments(bench, options):
    arguments = [bench]
    for option, values in options.items():
        arguments += [option, *values]
    return arguments


def leakage_options(folder):
    return {
        "--t0": [T0],
        "--polarity": [-1],
        "--charge": [CHARGE],
        "--currents": list(CURRENTS),
        "--files": [folder / f"lk_{name}.dat" for name in NAMES],
        "--csa-column": [CSA],
    }


def feedback_options(folder):
    return {
        "--t0": [T0],
        "--polarity": [-1],
        "--csa-column": [CSA],
        "--decay": [folder / "decay.dat"],
        "--leak": [LEAK],
        "--spectrum": [folder / "spectrum_1na.dat"],
        "--noise-pulse": [folder / "q1_1na.dat"],
        "--band": [1e3, 1e9],
    }


def rate_options(path):
    return {
        "--t0": [T0],
        "--period": [PERIOD],
        "--count": [COUNT],
        "--polarity": [-1],
        "--file": [path],
        "--csa-column": [CSA],
    }


# Closed forms

def response_terms(tau_f):
    # Split s tau / ((s + a) (1 + s tau)^2), with a = 1 / tau_f and b = 1 / tau, into
    # slow / (s + a) + fast / (s + b) + ramp / (s + b)^2
    a, b = 1 / tau_f, 1 / TAU
    return a, b, -a / (b - a) ** 2 / TAU, a / (b - a) ** 2 / TAU, b / (b - a) / TAU


def step_response(t, tau_f):
    """Shaper output after a 1 V CSA step that decays with tau_f."""
    if t <= 0:
        return 0.0
    a, b, slow, fast, ramp = response_terms(tau_f)
    return slow * math.exp(-a * t) + (fast + ramp * t) * math.exp(-b * t)


def step_integral(t, tau_f):
    if t <= 0:
        return 0.0
    a, b, slow, fast, ramp = response_terms(tau_f)
    return (
        slow * (1 - math.exp(-a * t)) / a
        + fast * (1 - math.exp(-b * t)) / b
        + ramp * (1 - (1 + b * t) * math.exp(-b * t)) / b**2
    )


def charge_response(t, tau_f):
    """Shaper output per volt of Q / C_F for a charge spread evenly over WIDTH from t = 0."""
    return (step_integral(t, tau_f) - step_integral(t - WIDTH, tau_f)) / WIDTH


def rising_until(slope):
    # Bisect the sign change of the slope between the end of the charge and 2 tau
    low, high = WIDTH, 2 * TAU
    for _ in range(60):
        middle = (low + high) / 2
        if slope(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def single_peak(tau_f):
    peak_time = rising_until(lambda t: step_response(t, tau_f) - step_response(t - WIDTH, tau_f))
    return peak_time, charge_response(peak_time, tau_f)


def noise_gain_integral(tau_f):
    # The integral over f of |1 / (C_F (s + a)) * s tau / (1 + s tau)^2|^2 is
    # tau / (8 C_F^2 (1 + a tau)^2), from the integral over x of
    # x^2 / ((x^2 + alpha^2) (1 + x^2)^2), which is pi / (4 (1 + alpha)^2)
    return TAU / (8 * C_F**2 * (1 + TAU / tau_f) ** 2)


def noise_gain(frequency, tau_f):
    s = 2j * math.pi * frequency
    return abs(1 / (C_F * (s + 1 / tau_f)) * s * TAU / (1 + s * TAU) ** 2) ** 2



# Simulations

@pytest.fixture(scope="module")
def leakage_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leakage")
    simulate(CASES / "leakage" / "ideal_leakage.spice", folder)
    return folder


@pytest.fixture(scope="module")
def trains(tmp_path_factory):
    runs = {}
    for r_f in TRAIN_R_F:
        folder = tmp_path_factory.mktemp("rate")
        simulate(CASES / "rate" / "ideal_rate.spice", folder, rf=f"{r_f:g}")
        runs[r_f] = folder / "train.dat"
    return runs


# Closed forms against other routes to them

def test_peak_without_feedback_resistor():
    # With no decay the peak is at WIDTH / (1 - exp(-WIDTH / TAU)), as for crrc_pulse.spice
    peak_time, per_volt = single_peak(1e3)
    expected_time = WIDTH / (1 - math.exp(-WIDTH / TAU))
    late = expected_time - WIDTH
    expected = (
        (TAU + late) * math.exp(-late / TAU) - (TAU + expected_time) * math.exp(-expected_time / TAU)
    ) / WIDTH
    assert peak_time == pytest.approx(expected_time, rel=1e-9)
    assert per_volt == pytest.approx(expected, rel=1e-9)


def test_noise_gain_integral():
    numeric = log_simpson(lambda f: noise_gain(f, TAU_F), 1e-2, 1e12, 6000)
    print(f"* numeric {numeric:.6g} V^2/A^2 Hz, closed form {noise_gain_integral(TAU_F):.6g}")
    assert numeric == pytest.approx(noise_gain_integral(TAU_F), rel=1e-4)


# Leakage bench

def test_leakage_of_ideal_chain(leakage_runs):
    peak_time, per_volt = single_peak(TAU_F)
    gain = per_volt * 1e-15 / C_F * 1e3
    print(f"* closed form {gain:.6g} mV/fC after {peak_time * 1e9:.5g} ns")

    result, figures = run_measure(*bench_arguments("leakage", leakage_options(leakage_runs)))
    assert result.returncode == 0, result.stderr
    assert list(figures) == LEAKAGE_FIGURES
    for current, name in zip(CURRENTS, NAMES):
        assert figures[f"gain_{name}na"] == pytest.approx(gain, rel=1e-3)
        assert figures[f"co_{name}na_v"] == pytest.approx(current * 1e-9 * R_F, abs=1e-6)
    assert figures["gain_error_pct"] < 0.01


def test_feedback_of_ideal_chain(leakage_runs):
    peak_time, per_volt = single_peak(TAU_F)

    # The shot noise 2 q I and the feedback resistor's 4 k T / R_F share the transfer of IQ,
    # so shot_e = sqrt(2 q I tau / 8) / ((1 + tau / tau_f) q v_peak), where v_peak is the
    # peak per volt of Q / C_F. With tau_f infinite, v_peak is 1 / e and shot_e is
    # sqrt(e^2 / 8 * 2 q I tau) / q.
    integral = noise_gain_integral(TAU_F)
    per_electron = per_volt * ELEMENTARY_CHARGE / C_F
    shot = math.sqrt(2 * ELEMENTARY_CHARGE * LEAK * integral) / per_electron
    thermal = 4 * BOLTZMANN * TEMPERATURE / R_F
    total = math.sqrt((2 * ELEMENTARY_CHARGE * LEAK + thermal) * integral) / per_electron
    ideal = math.sqrt(math.e**2 / 8 * 2 * ELEMENTARY_CHARGE * LEAK * TAU) / ELEMENTARY_CHARGE
    print(
        f"* closed form peak after {peak_time * 1e9:.5g} ns, shot noise {shot:.5g} e, "
        f"{ideal:.5g} e without decay, {total:.5g} e with R_F"
    )

    result, figures = run_measure(*bench_arguments("feedback", feedback_options(leakage_runs)))
    assert result.returncode == 0, result.stderr
    assert list(figures) == FEEDBACK_FIGURES
    assert figures["decay_us"] == pytest.approx(TAU_F * 1e6, rel=1e-3)
    assert figures["tpeak_ns"] == pytest.approx(peak_time * 1e9, rel=0.01)
    assert figures["decay_ratio"] == pytest.approx(TAU_F / peak_time, rel=0.01)
    assert figures["shot_e"] == pytest.approx(shot, rel=0.01)
    assert figures["shot_e"] == pytest.approx(ideal, rel=0.03)
    assert figures["enc_1na_e"] == pytest.approx(total, rel=0.01)


@pytest.mark.parametrize("low, high", [("m2", "p2"), ("p2", "m2")], ids=["low_first", "low_last"])
def test_gain_error_takes_worst_current(leakage_runs, tmp_path, low, high):
    options = leakage_options(leakage_runs)
    files = options["--files"]
    for name, factor in ((low, 0.94), (high, 1.03)):
        index = NAMES.index(name)
        files[index] = copy_record(files[index], tmp_path / f"lk_{name}.dat", scale_pulse(factor))

    result, figures = run_measure(*bench_arguments("leakage", options))
    assert result.returncode == 0, result.stderr
    assert figures[f"gain_{low}na"] / figures["gain_0na"] == pytest.approx(0.94, rel=1e-5)
    assert figures[f"gain_{high}na"] / figures["gain_0na"] == pytest.approx(1.03, rel=1e-5)
    assert figures["gain_error_pct"] == pytest.approx(6.0, abs=1e-3)


@pytest.mark.parametrize(
    "gains", [[3.0, 3.9, 4.0, 4.1, 4.2], [3.8, 3.9, 4.0, 4.1, 5.0]], ids=["worst_first", "worst_last"]
)
def test_gain_error_percent(gains):
    assert gain_error_percent(CURRENTS, gains) == pytest.approx(25.0)
    with pytest.raises(MeasureError, match="no pulse file for 0 nA"):
        gain_error_percent([-2, -1, 1, 2, 3], gains)
    for reference in (0.0, -0.0, -4.0):
        message = f"gain {reference + 0.0:g} mV/fC at 0 nA is not positive"
        with pytest.raises(MeasureError, match=message):
            gain_error_percent(CURRENTS, [*gains[:2], reference, *gains[3:]])


@pytest.mark.parametrize(
    "gains, expected",
    [
        ([0.0, 3.9, 4.0, 4.1, 5.0], 100.0),
        ([5.0, 3.9, 4.0, 4.1, 0.0], 100.0),
        ([-1.0, 3.9, 4.0, 4.1, 0.0], 125.0),
        ([0.0, 3.9, 4.0, 4.1, -1.0], 125.0),
    ],
    ids=["zero_first", "zero_last", "negative_first", "negative_last"],
)
def test_gain_error_percent_of_stopped_channel(gains, expected):
    assert gain_error_percent(CURRENTS, gains) == pytest.approx(expected)


def test_current_names():
    assert [current_name(i) for i in (-2, -1, 0, -0.0, 1, 2, 0.5)] == [
        "m2", "m1", "0", "0", "p1", "p2", "p0_5",
    ]
    with pytest.raises(MeasureError, match="cannot name a figure"):
        current_name(1e-7)


def test_decay_time_takes_first_crossing():
    # Fall as exp(-t / 1 us) from the first sample after t0, jump back to 0.9 V above the
    # baseline and fall again
    time = [i * 1e-9 for i in range(3001)]
    start = time[100]
    volts = []
    for t in time:
        if t < start:
            volts.append(0.2)
        elif 1.6e-6 <= t < 2e-6:
            volts.append(1.1)
        else:
            volts.append(0.2 + math.exp(-(t - start) / 1e-6))
    assert decay_time(time, volts, T0) == pytest.approx(1e-6, rel=1e-6)
    with pytest.raises(MeasureError, match="never falls to peak/e"):
        decay_time(time[:900], volts[:900], T0)
    with pytest.raises(MeasureError, match="too coarse"):
        decay_time(time[:101] + [2e-6], volts[:101] + [0.2], T0)


# Rate bench

@pytest.mark.parametrize("r_f", TRAIN_R_F, ids=["tau_f_5us", "tau_f_20us"])
def test_rate_of_ideal_chain(trains, r_f):
    tau_f = r_f * C_F
    step = CHARGE * 1e-15 / C_F
    peak_time, per_volt = single_peak(tau_f)
    first = step * per_volt

    # Add the earlier pulses, fast terms included, at the last peak and the middle of its baseline
    def train(t):
        return sum(charge_response(t + k * PERIOD, tau_f) for k in range(COUNT))

    def slope(t):
        return sum(
            step_response(t + k * PERIOD, tau_f) - step_response(t + k * PERIOD - WIDTH, tau_f)
            for k in range(COUNT)
        )

    last = step * train(rising_until(slope))
    shift = step * sum(
        charge_response(k * PERIOD - BASELINE_WINDOW / 2, tau_f) for k in range(1, COUNT)
    )
    tenth = 100 * last / first
    csa_peak = step * tau_f / WIDTH * (1 - math.exp(-WIDTH / tau_f))
    co_max = csa_peak * sum(math.exp(-k * PERIOD / tau_f) for k in range(COUNT))
    print(
        f"* closed form {first * 1e3:.6g} mV first, {last * 1e3:.6g} mV last, {tenth:.5g} %, "
        f"shift {shift * 1e3:.5g} mV, CSA up to {co_max:.5g} V"
    )

    result, figures = run_measure(*bench_arguments("rate", rate_options(trains[r_f])))
    assert result.returncode == 0, result.stderr
    assert list(figures) == RATE_FIGURES
    assert figures["first_mv"] == pytest.approx(first * 1e3, rel=1e-3)
    assert figures["last_mv"] == pytest.approx(last * 1e3, rel=1e-3)
    assert figures["tenth_pct"] == pytest.approx(tenth, abs=0.02)
    assert figures["tenth_error_pct"] == pytest.approx(abs(tenth - 100), abs=0.02)
    assert figures["shift_mv"] == pytest.approx(shift * 1e3, rel=0.03)
    assert figures["co_max_v"] == pytest.approx(co_max, rel=1e-3)


def write_train(path, amplitudes, csa_heights, period=1e-6):
    # Shape each pulse as x exp(1 - x) with x = (t - t_k) / 40 ns, falling from 0.9 V,
    # and hold the CSA column 80 ns above 0.5 V
    time = [i * 1e-9 for i in range(round((T0 + len(amplitudes) * period) / 1e-9))]
    out, csa = [], []
    for t in time:
        level, co = 0.9, 0.5
        for k, (amplitude, height) in enumerate(zip(amplitudes, csa_heights)):
            x = (t - T0 - k * period) / 40e-9
            if x >= 0:
                level -= amplitude * x * math.exp(1 - x)
            if 0 <= x < 2:
                co += height
        out.append(level)
        csa.append(co)
    return write_record(path, ["time", "v(out)", CSA], [time, out, csa])


@pytest.mark.parametrize(
    "amplitudes, heights, tenth",
    [
        ([0.030, 0.025, 0.020], [0.3, 0.2, 0.1], 200 / 3),
        ([0.020, 0.025, 0.030], [0.1, 0.2, 0.3], 150.0),
    ],
    ids=["greatest_first", "greatest_last"],
)
def test_rate_of_written_train(tmp_path, amplitudes, heights, tenth):
    path = write_train(tmp_path / "train.dat", amplitudes, heights)
    options = rate_options(path) | {"--period": [1e-6], "--count": [3]}
    result, figures = run_measure(*bench_arguments("rate", options))
    assert result.returncode == 0, result.stderr
    assert figures["first_mv"] == pytest.approx(amplitudes[0] * 1e3, rel=1e-4)
    assert figures["last_mv"] == pytest.approx(amplitudes[-1] * 1e3, rel=1e-4)
    assert figures["tenth_pct"] == pytest.approx(tenth, rel=1e-4)
    assert figures["shift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["co_max_v"] == pytest.approx(0.8, rel=1e-6)


def test_pulse_train_limits():
    time = [i * 1e-9 for i in range(1000)]
    volts = [0.0] * 1000
    with pytest.raises(MeasureError, match="period 0 s is not positive"):
        pulse_train(time, volts, T0, 0.0, 3, 1)
    with pytest.raises(MeasureError, match="at least 2 pulses, not 1"):
        pulse_train(time, volts, T0, 200e-9, 1, 1)
    with pytest.raises(MeasureError, match="only 5 of 6 pulses start"):
        pulse_train(time, volts, T0, 200e-9, 6, 1)


# Broken inputs

def replace_field(row, column, text):
    def change(header, rows):
        rows[row][header.index(column)] = text
        return header, rows

    return change


def rename_column(old, new):
    def change(header, rows):
        return [new if name == old else name for name in header], rows

    return change


def keep_rows(keep):
    def change(header, rows):
        return header, [row for row in rows if keep(float(row[0]))]

    return change


def swap_rows(first, second):
    def change(header, rows):
        rows[first], rows[second] = rows[second], rows[first]
        return header, rows

    return change


def flatten_output(header, rows):
    column = header.index("v(out)")
    for row in rows:
        row[column] = f"{BASE:.12e}"
    return header, rows


def edit_file(option, change, index=0):
    def apply(options, folder):
        source = Path(options[option][index])
        options[option][index] = copy_record(source, folder / f"edited_{source.name}", change)

    return apply


def set_option(option, *values):
    def apply(options, folder):
        options[option] = list(values)

    return apply


def absent_file(option, index):
    def apply(options, folder):
        options[option][index] = folder / "absent.dat"

    return apply


def drop_current(index):
    def apply(options, folder):
        del options["--currents"][index]
        del options["--files"][index]

    return apply


LAST = T0 + (COUNT - 1) * PERIOD

BROKEN = [
    ("missing_file", "leakage", absent_file("--files", 3), "file not found"),
    ("missing_reference_file", "leakage", absent_file("--files", 2), "file not found"),
    ("missing_column", "leakage", edit_file("--files", rename_column(CSA, "v(xdut.ci)"), 4),
     "no column v(xdut.co)"),
    ("missing_output_column", "leakage",
     edit_file("--files", rename_column("v(out)", "v(outp)"), 0), "no column v(out)"),
    ("nan_field", "leakage", edit_file("--files", replace_field(300, "v(out)", "nan"), 2), "NaN"),
    ("nan_field_at_current", "leakage",
     edit_file("--files", replace_field(300, "v(out)", "nan"), 4), "NaN"),
    ("nan_csa_field", "leakage", edit_file("--files", replace_field(20, CSA, "nan"), 3), "NaN"),
    ("time_not_increasing", "leakage", edit_file("--files", swap_rows(500, 501), 0),
     "not increasing"),
    ("empty_baseline_at_current", "leakage",
     edit_file("--files", keep_rows(lambda t: not T0 - BASELINE_WINDOW <= t < T0), 3),
     "0 samples in the baseline window"),
    ("nothing_after_t0_at_current", "leakage",
     edit_file("--files", keep_rows(lambda t: t < T0), 4), "no samples at or after t0"),
    ("cut_short_at_current", "leakage", edit_file("--files", keep_rows(lambda t: t < 150e-9), 3),
     "before the 0 nA pulse peaks"),
    ("cut_short_reference", "leakage", edit_file("--files", keep_rows(lambda t: t < 150e-9), 2),
     "has not peaked within the record"),
    ("flat_reference", "leakage", edit_file("--files", flatten_output, 2), "there is no pulse"),
    ("reversed_reference", "leakage", edit_file("--files", scale_pulse(-1), 2),
     "there is no pulse"),
    ("no_zero_current", "leakage", drop_current(2), "no pulse file for 0 nA"),
    ("count_mismatch", "leakage", set_option("--currents", -2, -1, 0, 1),
     "5 pulse files but 4 currents"),
    ("repeated_current", "leakage", set_option("--currents", -2, -1, 0, 1, 1), "given twice"),
    ("wrong_polarity", "leakage", set_option("--polarity", 1), "there is no pulse"),
    ("feedback_option", "leakage", set_option("--decay", "decay.dat"), "unrecognized arguments"),
    ("missing_file", "feedback", absent_file("--decay", 0), "file not found"),
    ("missing_spectrum", "feedback", absent_file("--spectrum", 0), "file not found"),
    ("missing_column", "feedback", edit_file("--decay", rename_column(CSA, "v(xdut.ci)")),
     "no column v(xdut.co)"),
    ("missing_inoise", "feedback",
     edit_file("--spectrum", rename_column("inoise_spectrum", "inoise")),
     "no column inoise_spectrum"),
    ("nan_field", "feedback", edit_file("--noise-pulse", replace_field(300, "v(out)", "nan")),
     "NaN"),
    ("noise_pulse_cut_short", "feedback",
     edit_file("--noise-pulse", keep_rows(lambda t: t < 150e-9)),
     "edited_q1_1na.dat: greatest sample after t0 is the last one"),
    ("nan_spectrum", "feedback",
     edit_file("--spectrum", replace_field(10, "onoise_spectrum", "nan")), "NaN"),
    ("band_one_value", "feedback", set_option("--band", 1e3), "expected 2 arguments"),
    ("wrong_polarity", "feedback", set_option("--polarity", 1), "against the polarity"),
    ("decay_never_falls", "feedback", edit_file("--decay", keep_rows(lambda t: t < 3e-6)),
     "never falls to peak/e"),
    ("zero_inoise", "feedback", edit_file("--spectrum", replace_field(10, "inoise_spectrum", "0")),
     "is not positive"),
    ("leakage_option", "feedback", set_option("--charge", 20), "unrecognized arguments"),
    ("missing_file", "rate", absent_file("--file", 0), "file not found"),
    ("missing_column", "rate", edit_file("--file", rename_column(CSA, "v(xdut.ci)")),
     "no column v(xdut.co)"),
    ("nan_field", "rate", edit_file("--file", replace_field(300, "v(out)", "nan")), "NaN"),
    ("time_not_increasing", "rate", edit_file("--file", swap_rows(500, 501)), "not increasing"),
    ("too_few_pulses", "rate", set_option("--count", 11), "only 10 of 11 pulses"),
    ("last_not_peaked", "rate", edit_file("--file", keep_rows(lambda t: t < LAST + 50e-9)),
     "still rises"),
    ("empty_last_baseline", "rate",
     edit_file("--file", keep_rows(lambda t: not LAST - BASELINE_WINDOW <= t < LAST)),
     "0 samples in the baseline window"),
    ("period_not_positive", "rate", set_option("--period", 0), "period 0 s is not positive"),
    ("count_below_two", "rate", set_option("--count", 1), "at least 2 pulses"),
    ("count_not_whole", "rate", set_option("--count", 10.5), "not a whole number"),
    ("wrong_polarity_train", "rate", set_option("--polarity", 1), "against the polarity"),
    ("flat_train", "rate", edit_file("--file", flatten_output), "amplitude 0 V is not positive"),
]


@pytest.mark.parametrize(
    "bench, change, message",
    [case[1:] for case in BROKEN],
    ids=[f"{case[1]}_{case[0]}" for case in BROKEN],
)
def test_cli_rejects_broken_input(leakage_runs, trains, tmp_path, bench, change, message):
    if bench == "leakage":
        options = leakage_options(leakage_runs)
    elif bench == "feedback":
        options = feedback_options(leakage_runs)
    else:
        options = rate_options(trains[TRAIN_R_F[0]])
    change(options, tmp_path)
    result, figures = run_measure(*bench_arguments(bench, options))
    assert result.returncode == 1
    assert "kisaro.bench.measure: error:" in result.stderr
    assert message in result.stderr
    assert figures == {}


# Stopped channel at a DC current

WRITTEN_BASE = 0.9
WRITTEN_AMPLITUDE = 0.1
WRITTEN_RISE = 100e-9


def written_shape(t):
    x = (t - T0) / WRITTEN_RISE
    return x * math.exp(1 - x) if x >= 0 else 0.0


def write_leakage_set(folder, factors):
    # Sample halfway between whole nanoseconds, so that no sample falls on t0, and hold
    # the CSA column at 0.5 V plus 50 mV per nA
    time = [(i + 0.5) * 1e-9 for i in range(700)]
    files = []
    for current, name in zip(CURRENTS, NAMES):
        height = factors.get(name, 1.0) * WRITTEN_AMPLITUDE
        out = [WRITTEN_BASE - height * written_shape(t) for t in time]
        csa = [0.5 + 0.05 * current] * len(time)
        path = folder / f"lk_{name}.dat"
        files.append(write_record(path, ["time", "v(out)", CSA], [time, out, csa]))
    return files


def run_written_set(folder, factors):
    options = leakage_options(folder)
    options["--files"] = write_leakage_set(folder, factors)
    result, figures = run_measure(*bench_arguments("leakage", options))
    assert result.returncode == 0, result.stderr
    assert list(figures) == LEAKAGE_FIGURES
    reference = WRITTEN_AMPLITUDE / CHARGE * 1e3
    assert figures["gain_0na"] == pytest.approx(reference, rel=1e-5)
    for current, name in zip(CURRENTS, NAMES):
        assert figures[f"co_{name}na_v"] == pytest.approx(0.5 + 0.05 * current, abs=1e-12)
    return figures, reference


@pytest.mark.parametrize("flat, low", [("p2", "m2"), ("m2", "p2")], ids=["flat_p2", "flat_m2"])
def test_flat_output_at_a_current(tmp_path, flat, low):
    figures, reference = run_written_set(tmp_path, {flat: 0.0, low: 0.95})
    assert figures[f"gain_{flat}na"] == 0
    assert figures[f"gain_{low}na"] == pytest.approx(0.95 * reference, rel=1e-5)
    assert figures["gain_error_pct"] == pytest.approx(100.0, abs=1e-9)


def test_reversed_output_at_a_current(tmp_path):
    # Every sample after t0 lies against the polarity, so the greatest excursion is the
    # smallest one, at the first sample, 0.5 ns after t0
    first = written_shape(T0 + 0.5e-9)
    print(f"* reversed pulse reads {-first * WRITTEN_AMPLITUDE * 1e3:.5g} mV at its first sample")
    figures, reference = run_written_set(tmp_path, {"p2": -1.0})
    assert figures["gain_p2na"] == pytest.approx(-first * reference, rel=1e-5)
    assert figures["gain_error_pct"] > 100
    assert figures["gain_error_pct"] == pytest.approx(100 * (1 + first), abs=1e-3)


def test_current_record_ends_before_its_peak(tmp_path):
    # Slow the pulse at +1 nA to peak 1 us after t0, past the end of its 700 ns record but
    # after the 0 nA pulse has peaked
    options = leakage_options(tmp_path)
    options["--files"] = write_leakage_set(tmp_path, {})
    path = options["--files"][NAMES.index("p1")]
    time = [(i + 0.5) * 1e-9 for i in range(700)]
    out = [WRITTEN_BASE - WRITTEN_AMPLITUDE * written_shape(T0 + (t - T0) / 10) for t in time]
    write_record(path, ["time", "v(out)", CSA], [time, out, [0.55] * len(time)])
    result, figures = run_measure(*bench_arguments("leakage", options))
    assert result.returncode == 1
    assert f"{path}: greatest sample after t0 is the last one" in result.stderr
    assert "has not peaked within the record" in result.stderr
    assert figures == {}


@pytest.mark.parametrize(
    "name, change",
    [("p2", flatten_output), ("m2", flatten_output), ("p2", scale_pulse(-1))],
    ids=["flat_p2", "flat_m2", "reversed_p2"],
)
def test_stopped_channel_in_simulated_records(leakage_runs, tmp_path, name, change):
    options = leakage_options(leakage_runs)
    edit_file("--files", change, NAMES.index(name))(options, tmp_path)
    result, figures = run_measure(*bench_arguments("leakage", options))
    assert result.returncode == 0, result.stderr
    assert figures[f"gain_{name}na"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(100.0, abs=1e-9)


@pytest.mark.xfail(
    strict=True,
    reason="listed miss: the ngspice record holds a sample at t0 on the baseline, so a "
    "reversed pulse reads 0 V and the gain error is exactly 100 %, not above it",
)
def test_reversed_simulated_record_scores_above_100(leakage_runs, tmp_path):
    options = leakage_options(leakage_runs)
    edit_file("--files", scale_pulse(-1), NAMES.index("p2"))(options, tmp_path)
    result, figures = run_measure(*bench_arguments("leakage", options))
    assert result.returncode == 0, result.stderr
    print(f"* gain error {figures['gain_error_pct']:.12g} %")
    assert figures["gain_error_pct"] > 100
