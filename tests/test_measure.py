"""Channel bench measurement tests."""

import math
from pathlib import Path

import pytest

from measure_cli import run_measure

from kisaro.bench.measure import (
    ELECTRONS_PER_FC,
    enc_electrons,
    final_value,
    inl_percent,
    integrated_noise,
    least_squares_line,
    passes,
    peaking_span,
    pulse_peak,
    read_limits,
    settled,
)
from kisaro.spice import MeasureError, printed_lists, read_columns

CASES = Path(__file__).resolve().parent / "cases" / "measure"

T0 = 100e-9
TAU = 40e-9
BASELINE = 0.9
GAIN = 1.5e-3
CHARGES = [0, 2, 4, 6, 8, 10, 12, 14, 16, 18, 20]


# Helpers

def write_wrdata(path, names, columns):
    lines = [" " + "".join(f"{name:<24}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + "".join(f"{value: .12e}  " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_text(path, text):
    path.write_text(text)
    return path


def crrc_record(amplitude, polarity=1, step=1e-9, stop=600e-9, tau=TAU):
    time = [i * step for i in range(round(stop / step) + 1)]
    volts = []
    for t in time:
        x = (t - T0) / tau
        pulse = amplitude * x * math.exp(1 - x) if t >= T0 else 0.0
        volts.append(BASELINE + polarity * pulse)
    return time, volts


def bump_record(bumps, step=1e-9, stop=400e-9):
    time = [i * step for i in range(round(stop / step) + 1)]
    volts = []
    for t in time:
        level = 0.0
        for center, height in bumps:
            level = max(level, height - 1e15 * (t - center) ** 2)
        volts.append(level)
    return time, volts


def log_grid(f_start, f_stop, per_decade):
    decades = math.log10(f_stop / f_start)
    count = round(decades * per_decade)
    return [f_start * 10 ** (decades * i / count) for i in range(count + 1)]


def write_pulse_set(folder, charges, polarity=-1, column="v(out)"):
    files = []
    for charge in charges:
        time, volts = crrc_record(GAIN * charge, polarity)
        files.append(write_wrdata(folder / f"pulse_q{charge:02d}.dat", ["time", column], [time, volts]))
    return files


def write_noise_set(folder, density=5e-9):
    frequency = log_grid(1e3, 1e9, 10)
    spectrum = write_wrdata(
        folder / "noise.dat", ["frequency", "onoise_spectrum"], [frequency, [density] * len(frequency)]
    )
    time, volts = crrc_record(GAIN, -1)
    pulse = write_wrdata(folder / "noise_q1.dat", ["time", "v(out)"], [time, volts])
    return spectrum, pulse


# Data files

def test_read_columns_ngspice_layout(tmp_path):
    path = write_text(
        tmp_path / "out.dat",
        " TIME                    V(OUT)\n"
        " 0.000000000e+00  9.000000000e-01\n"
        " 1.000000000e-09  9.100000000e-01\n"
        " 2.000000000e-09 -1.5E-3\n",
    )
    data = read_columns(path, "time", "v(out)")
    assert data == {"time": [0.0, 1e-9, 2e-9], "v(out)": [0.9, 0.91, -1.5e-3]}


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("time v(out)\n", "0 data rows"),
        ("time v(out)\n0 1\n1 2\n", "2 data rows"),
        ("time v(out)\n0 1\n1 abc\n2 3\n", "not a number"),
        ("time v(out)\n0 1\n1 nan\n2 3\n", "NaN"),
        ("time v(out)\n0 1\n1 -inf\n2 3\n", "infinite"),
        ("time v(out)\n0 1\n1 1e999\n2 3\n", "float range"),
        ("frequency onoise_spectrum\n1 2 0\n2 2 0\n3 2 0\n", "3 fields"),
        ("time v(out)\n0 1\n1\n2 3\n", "1 fields"),
        ("0 1\n1 2\n2 3\n3 4\n", "column names"),
    ],
)
def test_read_columns_rejects_garbled(tmp_path, text, message):
    path = write_text(tmp_path / "bad.dat", text)
    with pytest.raises(MeasureError, match=message):
        read_columns(path, "time")


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        read_columns(tmp_path / "absent.dat")


def test_read_columns_missing_column(tmp_path):
    path = write_wrdata(tmp_path / "in.dat", ["time", "v(in)"], [[0, 1, 2], [0, 0, 0]])
    with pytest.raises(MeasureError, match=r"no column v\(out\)"):
        read_columns(path, "time", "v(out)")


# Pulse peak

@pytest.mark.parametrize("polarity", [1, -1])
def test_pulse_peak_crrc(polarity):
    time, volts = crrc_record(25e-3, polarity, step=2.5e-9)
    amplitude, peak_time = pulse_peak(time, volts, T0, polarity)
    assert amplitude == pytest.approx(25e-3, rel=0.01)
    assert peak_time == pytest.approx(TAU, rel=0.01)


def test_pulse_peak_wrong_polarity_is_returned():
    time, volts = crrc_record(25e-3, -1)
    amplitude, _ = pulse_peak(time, volts, T0, 1)
    assert amplitude <= 0


def test_pulse_peak_zero_charge():
    time, volts = crrc_record(0.0)
    assert pulse_peak(time, volts, T0, 1) == pytest.approx((0.0, 0.0), abs=1e-15)


def test_pulse_peak_parabola_on_uneven_steps():
    # Vertex at 114.4 ns, 0.3 V above a 0.5 V baseline
    time = [t * 1e-9 for t in (60, 70, 80, 90, 100, 103, 107, 112, 118, 125, 133, 142)]
    volts = [0.5] * 4 + [0.5 + 0.3 - 1e15 * (t - 114.4e-9) ** 2 for t in time[4:]]
    amplitude, peak_time = pulse_peak(time, volts, T0, 1)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert peak_time == pytest.approx(14.4e-9, rel=1e-9)


@pytest.mark.parametrize(
    "bumps, expected_time",
    [
        ([(150.3e-9, 0.20), (300.3e-9, 0.15)], 50.3e-9),
        ([(150.3e-9, 0.15), (300.3e-9, 0.20)], 200.3e-9),
    ],
)
def test_pulse_peak_picks_greater_bump(bumps, expected_time):
    time, volts = bump_record(bumps)
    amplitude, peak_time = pulse_peak(time, volts, T0, 1)
    assert amplitude == pytest.approx(0.20, rel=1e-9)
    assert peak_time == pytest.approx(expected_time, rel=1e-9)


def test_pulse_peak_at_record_ends():
    time = [t * 1e-9 for t in (60, 70, 80, 90, 100, 110, 120)]
    rising = [0, 0, 0, 0, 0.1, 0.2, 0.4]
    with pytest.raises(MeasureError, match="last one, at 1.2e-07 s, so the pulse has not peaked"):
        pulse_peak(time, rising, T0, 1)
    falling = [0, 0, 0, 0, 0.4, 0.2, 0.1]
    assert pulse_peak(time, falling, T0, 1) == pytest.approx((0.4, 0.0))


def test_pulse_peak_baseline_window_limit():
    volts = [0.0, 0.0, 0.0, 0.0, 0.1, 0.3, 0.1]
    three = [t * 1e-9 for t in (0, 55, 70, 85, 100, 110, 120)]
    assert pulse_peak(three, volts, T0, 1)[0] > 0
    two = [t * 1e-9 for t in (0, 20, 60, 80, 100, 110, 120)]
    with pytest.raises(MeasureError, match="2 samples in the baseline window"):
        pulse_peak(two, volts, T0, 1)


@pytest.mark.parametrize("polarity", [0, 2, 0.5])
def test_pulse_peak_rejects_polarity(polarity):
    time, volts = crrc_record(25e-3)
    with pytest.raises(MeasureError, match="polarity"):
        pulse_peak(time, volts, T0, polarity)


def test_pulse_peak_rejects_bad_records():
    time, volts = crrc_record(25e-3)
    with pytest.raises(MeasureError, match="not increasing"):
        pulse_peak(time[::-1], volts, T0, 1)
    with pytest.raises(MeasureError, match="nan"):
        pulse_peak(time, volts[:-1] + [math.nan], T0, 1)
    with pytest.raises(MeasureError, match="no samples at or after t0"):
        pulse_peak(time, volts, 601e-9, 1)


# Line fit and INL

def test_least_squares_line_hand_case():
    # Mean charge 1, mean amplitude 2/3, covariance sum 1, spread 2
    slope, intercept = least_squares_line([0, 1, 2], [0, 1, 1])
    assert slope == pytest.approx(0.5)
    assert intercept == pytest.approx(1 / 6)


def test_least_squares_line_limits():
    with pytest.raises(MeasureError, match="2 points"):
        least_squares_line([0, 1], [0, 1])
    with pytest.raises(MeasureError, match="all charges are equal"):
        least_squares_line([3, 3, 3], [0, 1, 2])
    with pytest.raises(MeasureError, match="values"):
        least_squares_line([0, 1, 2], [0, 1])


def test_inl_one_point_moved():
    # Moving the middle of five points by d leaves it 0.8 d off the new fit
    charges = [0, 1, 2, 3, 4]
    amplitudes = [2 * q + 1 for q in charges]
    amplitudes[2] += 0.9
    assert inl_percent(charges, amplitudes) == pytest.approx(100 * 0.8 * 0.9 / 9)


@pytest.mark.parametrize(
    "residuals",
    [
        [5, -4, -4, 0, 3],
        [3, 0, -4, -4, 5],
    ],
)
def test_inl_picks_largest_deviation(residuals):
    # These residuals are orthogonal to 1 and q, so the fit stays 2 q + 1
    charges = [0, 1, 2, 3, 4]
    amplitudes = [2 * q + 1 + 0.01 * r for q, r in zip(charges, residuals)]
    expected = 100 * 0.05 / amplitudes[4]
    assert inl_percent(charges, amplitudes) == pytest.approx(expected)
    assert inl_percent(charges[::-1], amplitudes[::-1]) == pytest.approx(expected)


def test_inl_rejects_negative_full_scale():
    with pytest.raises(MeasureError, match="not positive"):
        inl_percent([0, 1, 2], [0, -1, -2])


# Noise and ENC

def test_integrated_noise_white():
    frequency = log_grid(1e3, 1e9, 10)
    density = [4e-9] * len(frequency)
    assert integrated_noise(frequency, density, 1e3, 1e9) == pytest.approx(4e-9 * math.sqrt(1e9 - 1e3))
    assert integrated_noise(frequency, density, 1.5e4, 2.5e7) == pytest.approx(
        4e-9 * math.sqrt(2.5e7 - 1.5e4)
    )


def test_integrated_noise_flicker():
    # Power density K / f integrates to K ln(f_high / f_low)
    frequency = log_grid(1e3, 1e9, 100)
    density = [math.sqrt(1e-14 / f) for f in frequency]
    expected = math.sqrt(1e-14 * math.log(1e6))
    assert integrated_noise(frequency, density, 1e3, 1e9) == pytest.approx(expected, rel=1e-3)


def test_integrated_noise_band_coverage():
    frequency = log_grid(1e3, 1e9, 10)
    density = [4e-9] * len(frequency)
    assert integrated_noise(frequency, density, 0.9995e3, 1.0005e9) > 0
    with pytest.raises(MeasureError, match="does not cover"):
        integrated_noise(frequency, density, 1e3, 1.002e9)
    with pytest.raises(MeasureError, match="does not cover"):
        integrated_noise(frequency, density, 0.998e3, 1e9)


def test_integrated_noise_rejects_bad_spectra():
    frequency = log_grid(1e3, 1e9, 10)
    density = [4e-9] * len(frequency)
    with pytest.raises(MeasureError, match="not increasing"):
        integrated_noise(frequency[::-1], density, 1e3, 1e9)
    with pytest.raises(MeasureError, match="negative"):
        integrated_noise(frequency, [-d for d in density], 1e3, 1e9)
    with pytest.raises(MeasureError, match="not a valid band"):
        integrated_noise(frequency, density, 1e9, 1e3)


def test_enc_electrons():
    # 1 fC is 6241.5 electrons, so 120 uV over 8 mV/fC is 93.62 electrons
    assert ELECTRONS_PER_FC == pytest.approx(6241.509, rel=1e-6)
    assert enc_electrons(120e-6, 8e-3) == pytest.approx(93.6226, rel=1e-5)
    for amplitude in (0.0, -8e-3):
        with pytest.raises(MeasureError, match="not positive"):
            enc_electrons(120e-6, amplitude)


# Settling

def settling_record(last=1.2):
    time = [i * 1e-7 for i in range(101)]
    volts = [1.2 * (1 - math.exp(-t / 0.5e-6)) for t in time]
    volts[-1] = last
    return time, volts


@pytest.mark.parametrize(
    "last, expected",
    [(1.2, 1), (1.2099, 1), (1.2101, 0), (1.1901, 1), (1.1899, 0)],
)
def test_settled_window_edges(last, expected):
    time, volts = settling_record(last)
    assert settled(time, volts, 1.19, 1.21, 2.05e-6) == expected


def test_settled_ignores_samples_before_hold():
    time, volts = settling_record()
    volts[-22] = 2.0
    assert settled(time, volts, 1.19, 1.21, 2.05e-6) == 1
    volts[-21] = 2.0
    assert settled(time, volts, 1.19, 1.21, 2.05e-6) == 0


def test_final_value_ramp():
    # The last 2.05 us of a 0 to 1 V ramp hold the samples 0.80 to 1.00 V
    time = [i * 1e-7 for i in range(101)]
    volts = [i * 0.01 for i in range(101)]
    assert final_value(time, volts, 2.05e-6) == pytest.approx(0.9)


def test_hold_longer_than_record():
    time, volts = settling_record()
    with pytest.raises(MeasureError, match="shorter than the hold"):
        settled(time, volts, 1.19, 1.21, 10.5e-6)
    with pytest.raises(MeasureError, match="shorter than the hold"):
        final_value(time, volts, 10.5e-6)


# Spec limits

@pytest.mark.parametrize(
    "enc, gain, expected",
    [
        (1000.0, 1.0, 1),
        (1000.0, 2.0, 1),
        (1000.1, 1.5, 0),
        (999.0, 0.999, 0),
        (999.0, 2.001, 0),
    ],
)
def test_passes_limits(enc, gain, expected):
    path = CASES / "limits.toml"
    limits = read_limits(path)
    assert passes({"enc_e": enc, "gain_mv_fc": gain}, limits, path) == expected


def test_limits_missing_row(tmp_path):
    path = write_text(tmp_path / "limits.toml", '[[spec]]\nname = "gain"\nfigure = "gain_mv_fc"\nmin = 1.0\nmax = 2.0\n')
    with pytest.raises(MeasureError, match="no spec row named enc"):
        passes({"enc_e": 1.0, "gain_mv_fc": 1.5}, read_limits(path), path)


def test_limits_garbled(tmp_path):
    path = write_text(tmp_path / "limits.toml", "[[spec]\nname = gain\n")
    with pytest.raises(MeasureError, match="cannot read limits"):
        read_limits(path)


# Command line

def test_cli_pulse(tmp_path):
    files = write_pulse_set(tmp_path, CHARGES)
    result, figures = run_measure(
        "pulse", "--t0", T0, "--polarity", -1, "--files", *files, "--charges", *CHARGES
    )
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"gain_mv_fc", "tpeak_ns", "inl_pct", "amp20_mv", "tpeak_charge_ns"}
    assert figures["gain_mv_fc"] == pytest.approx(1.5, rel=0.01)
    assert figures["tpeak_ns"] == pytest.approx(40, rel=0.01)
    assert figures["tpeak_charge_ns"] == pytest.approx(40, rel=0.01)
    assert figures["inl_pct"] < 0.1
    assert figures["amp20_mv"] == pytest.approx(30, rel=0.01)


# Peaking time over the charges

@pytest.mark.parametrize("times, least, greatest", [
    ([0.0, 148e-9, 152e-9, 155e-9], (148e-9, 1), (155e-9, 20)),
    ([0.0, 155e-9, 152e-9, 148e-9], (148e-9, 20), (155e-9, 1)),
    ([9e-7, 150e-9, 149e-9, 151e-9], (149e-9, 10), (151e-9, 20)),
])
def test_peaking_span_picks_least_and_greatest(times, least, greatest):
    # The 0 fC time is a drift's and never counts, however early or late
    assert peaking_span([0, 1, 10, 20], times) == (least, greatest)


def test_peaking_span_needs_a_charge():
    with pytest.raises(MeasureError, match="no charge above 0 fC"):
        peaking_span([0], [150e-9])


@pytest.mark.parametrize("taus", [(44e-9, 36e-9), (36e-9, 44e-9)])
def test_cli_pulse_prints_least_and_greatest_peaking_time(tmp_path, taus):
    # An ideal CR-RC of time constant tau peaks tau after its charge; give the 1 fC and
    # the 20 fC record their own tau, in both orders
    charges = [0, 1, 2, 10, 20]
    files = []
    for charge in charges:
        tau = {1: taus[0], 20: taus[1]}.get(charge, TAU)
        time, volts = crrc_record(GAIN * charge, -1, tau=tau)
        files.append(write_wrdata(tmp_path / f"q{charge}.dat", ["time", "v(out)"], [time, volts]))
    result, figures = run_measure(
        "pulse", "--t0", T0, "--polarity", -1, "--files", *files, "--charges", *charges
    )
    assert result.returncode == 0, result.stderr
    printed = printed_lists(result.stdout, ["tpeak_charge_ns"])["tpeak_charge_ns"]
    assert printed == pytest.approx([36, 44], rel=1e-3)
    assert figures["tpeak_ns"] == pytest.approx(40, rel=1e-3)


def test_cli_mc_prints_no_peaking_span(tmp_path):
    result, figures = run_measure(*mc_arguments(tmp_path, CASES / "limits.toml"))
    assert result.returncode == 0, result.stderr
    assert "tpeak_charge_ns" not in figures


def test_cli_pulse_of_another_column(tmp_path):
    files = write_pulse_set(tmp_path, CHARGES, polarity=1, column="v(xdut.co)")
    result, figures = run_measure("pulse", "--t0", T0, "--polarity", 1, "--files", *files,
                                  "--charges", *CHARGES, "--column", "v(xdut.co)")
    assert result.returncode == 0, result.stderr
    assert figures["gain_mv_fc"] == pytest.approx(1.5, rel=0.01)
    assert figures["amp20_mv"] == pytest.approx(30, rel=0.01)


def test_cli_pulse_column_missing(tmp_path):
    files = write_pulse_set(tmp_path, CHARGES, polarity=1, column="v(xdut.co)")
    result, figures = run_measure("pulse", "--t0", T0, "--polarity", 1, "--files", *files,
                                  "--charges", *CHARGES)
    assert result.returncode == 1
    assert "no column v(out)" in result.stderr
    assert figures == {}


def test_cli_pulse_needs_10fc(tmp_path):
    charges = [q for q in CHARGES if q != 10]
    files = write_pulse_set(tmp_path, charges)
    result, figures = run_measure(
        "pulse", "--t0", T0, "--polarity", -1, "--files", *files, "--charges", *charges
    )
    assert result.returncode == 1
    assert "no pulse file for 10 fC" in result.stderr
    assert figures == {}


def test_cli_pulse_missing_file(tmp_path):
    files = write_pulse_set(tmp_path, CHARGES)
    files[3].unlink()
    result, figures = run_measure(
        "pulse", "--t0", T0, "--polarity", -1, "--files", *files, "--charges", *CHARGES
    )
    assert result.returncode == 1
    assert "file not found" in result.stderr
    assert figures == {}


def test_cli_noise(tmp_path):
    # 5 nV/sqrt(Hz) over 1 kHz to 1 GHz is 158.1 uV, or 657.9 electrons at 1.5 mV/fC
    spectrum, pulse = write_noise_set(tmp_path)
    result, figures = run_measure(
        "noise", "--t0", T0, "--polarity", -1, "--spectrum", spectrum, "--pulse", pulse,
        "--band", 1e3, 1e9,
    )
    assert result.returncode == 0, result.stderr
    noise = 5e-9 * math.sqrt(1e9 - 1e3)
    assert figures["noise_uv"] == pytest.approx(noise * 1e6, rel=1e-4)
    assert figures["amp1_mv"] == pytest.approx(1.5, rel=0.01)
    assert figures["enc_e"] == pytest.approx(noise / 1.5e-3 * ELECTRONS_PER_FC, rel=0.01)


def cut_short(path, stop):
    data = read_columns(path, "time", "v(out)")
    kept = [(t, v) for t, v in zip(data["time"], data["v(out)"]) if t < stop]
    return write_wrdata(path, ["time", "v(out)"], list(zip(*kept)))


def bench_arguments(bench, folder):
    if bench == "pulse":
        files = write_pulse_set(folder, CHARGES)
        return ["pulse", "--t0", T0, "--polarity", -1, "--files", *files, "--charges", *CHARGES]
    if bench == "noise":
        spectrum, pulse = write_noise_set(folder)
        return [
            "noise", "--t0", T0, "--polarity", -1, "--spectrum", spectrum, "--pulse", pulse,
            "--band", 1e3, 1e9,
        ]
    return mc_arguments(folder, CASES / "limits.toml")


@pytest.mark.parametrize(
    "bench, name",
    [("pulse", "pulse_q02.dat"), ("pulse", "pulse_q10.dat"), ("noise", "noise_q1.dat"),
     ("mc", "pulse_q20.dat")],
)
def test_cli_rejects_record_cut_before_peak(tmp_path, bench, name):
    # Stop the record 10 ns before its pulse peaks at t0 + 40 ns
    arguments = bench_arguments(bench, tmp_path)
    path = cut_short(tmp_path / name, T0 + TAU - 10e-9)
    result, figures = run_measure(*arguments)
    assert result.returncode == 1
    assert f"{path}: greatest sample after t0 is the last one" in result.stderr
    assert "has not peaked within the record" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("bench", ["pulse", "mc"])
def test_cli_takes_drift_of_0fc_record_at_its_end(tmp_path, bench):
    # Let the 0 fC output creep 10 nV with the polarity until the last sample
    arguments = bench_arguments(bench, tmp_path)
    time, _ = crrc_record(0.0)
    creep = [BASELINE - 10e-9 * max(0.0, t - T0) / (time[-1] - T0) for t in time]
    write_wrdata(tmp_path / "pulse_q00.dat", ["time", "v(out)"], [time, creep])
    result, figures = run_measure(*arguments)
    assert result.returncode == 0, result.stderr
    assert figures["gain_mv_fc"] == pytest.approx(1.5, rel=0.01)
    assert "pulse_q00.dat: 0 fC peaks at 1e-05 mV after 500 ns" in result.stdout


def test_cli_rejects_bad_polarity(tmp_path):
    spectrum, pulse = write_noise_set(tmp_path)
    result, figures = run_measure(
        "noise", "--t0", T0, "--polarity", 2, "--spectrum", spectrum, "--pulse", pulse,
        "--band", 1e3, 1e9,
    )
    assert result.returncode == 1
    assert "polarity" in result.stderr
    assert figures == {}


def test_cli_rejects_missing_option():
    result, figures = run_measure("noise", "--t0", T0)
    assert result.returncode == 1
    assert "required" in result.stderr


def mc_arguments(folder, limits):
    files = write_pulse_set(folder, CHARGES)
    spectrum, pulse = write_noise_set(folder)
    return [
        "mc", "--t0", T0, "--polarity", -1, "--spectrum", spectrum, "--pulse-files", *files,
        "--charges", *CHARGES, "--noise-pulse", pulse, "--band", 1e3, 1e9, "--limits", limits,
    ]


def test_cli_mc(tmp_path):
    result, figures = run_measure(*mc_arguments(tmp_path, CASES / "limits.toml"))
    assert result.returncode == 0, result.stderr
    assert set(figures) == {
        "gain_mv_fc", "tpeak_ns", "inl_pct", "amp20_mv", "enc_e", "noise_uv", "amp1_mv", "pass",
    }
    assert figures["pass"] == 1

    tight = (CASES / "limits.toml").read_text().replace("max = 1000.0", "max = 600.0")
    result, figures = run_measure(*mc_arguments(tmp_path, write_text(tmp_path / "tight.toml", tight)))
    assert result.returncode == 0, result.stderr
    assert figures["pass"] == 0


def test_cli_mc_missing_spec_row(tmp_path):
    text = (CASES / "limits.toml").read_text().replace('name = "gain"', 'name = "gain_typ"')
    result, figures = run_measure(*mc_arguments(tmp_path, write_text(tmp_path / "limits.toml", text)))
    assert result.returncode == 1
    assert "no spec row named gain" in result.stderr
    assert figures == {}


def write_startup(path, vptat_tau, csa_tau, names=("v(xdut.vptat)", "v(xdut.csa_out)")):
    time = [i * 1e-7 for i in range(201)]
    vptat = [0.6 * (1 - math.exp(-t / vptat_tau)) for t in time]
    csa = [0.9 * (1 - math.exp(-t / csa_tau)) for t in time]
    return write_wrdata(path, ["time", *names], [time, vptat, csa])


STARTUP_WINDOWS = [
    "--window", "v(xdut.vptat)", 0.59, 0.61,
    "--window", "V(XDUT.CSA_OUT)", 0.89, 0.91,
]


def test_cli_startup(tmp_path):
    fast = write_startup(tmp_path / "startup_fast.dat", 1e-6, 2e-6)
    slow = write_startup(tmp_path / "startup_slow.dat", 2e-6, 8e-6)
    result, figures = run_measure("startup", "--hold", 2.05e-6, *STARTUP_WINDOWS, "--files", fast, slow)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {
        "startup_fast_xdut_vptat", "startup_fast_xdut_csa_out",
        "startup_slow_xdut_vptat", "startup_slow_xdut_csa_out", "settled",
    }
    assert figures["startup_fast_xdut_vptat"] == pytest.approx(0.6, rel=1e-5)
    assert figures["startup_slow_xdut_csa_out"] < 0.89
    assert figures["settled"] == 0

    result, figures = run_measure("startup", "--hold", 2.05e-6, *STARTUP_WINDOWS, "--files", fast)
    assert result.returncode == 0, result.stderr
    assert figures["settled"] == 1


def test_cli_startup_missing_column(tmp_path):
    path = write_startup(tmp_path / "startup_fast.dat", 1e-6, 2e-6, names=("v(xdut.vptat)", "v(xdut.vbg)"))
    result, figures = run_measure("startup", "--hold", 2.05e-6, *STARTUP_WINDOWS, "--files", path)
    assert result.returncode == 1
    assert "no column V(XDUT.CSA_OUT)" in result.stderr
    assert figures == {}
