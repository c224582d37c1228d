"""Load bench measurement tests."""

import math
from pathlib import Path

import pytest

from measure_cli import run_measure

from kisaro.bench.measure import load_name, peaking_change_percent
from kisaro.spice import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "load"

T0 = 100e-9
BASELINE = 0.9
AMPLITUDE = 0.05
LOADS = [0.2, 1, 2]
FIGURES = ["tpeak_0p2pf_ns", "tpeak_1pf_ns", "tpeak_2pf_ns", "peaking_change_pct"]
LIMIT_PCT = 5.0


# Records

def write_record(path, time, volts):
    lines = [" time                    v(out)"]
    lines += [f" {t: .12e}  {v: .12e}" for t, v in zip(time, volts)]
    path.write_text("\n".join(lines) + "\n")
    return path


def sample(shape, step, stop=700e-9, polarity=-1):
    time = [i * step for i in range(round(stop / step) + 1)]
    volts = [BASELINE + polarity * AMPLITUDE * shape(t - T0) if t >= T0 else BASELINE for t in time]
    return time, volts


def peaking_at(peak_time):
    # x exp(1 - x) with x = t / peak_time peaks at peak_time
    return lambda t: t / peak_time * math.exp(1 - t / peak_time)


def crrc(differentiator, integrator):
    return lambda t: math.exp(-t / differentiator) - math.exp(-t / integrator)


def write_set(folder, peak_times, step=0.5e-9):
    files = []
    for load, peak_time in zip(LOADS, peak_times):
        time, volts = sample(peaking_at(peak_time), step)
        files.append(write_record(folder / f"load_{load_name(load)}.dat", time, volts))
    return files


def load_arguments(files, loads=LOADS, reference=1, polarity=-1):
    return [
        "load", "--t0", T0, "--polarity", polarity, "--loads", *loads, "--reference", reference,
        "--files", *files,
    ]


# Exact case

def test_crrc_peaking_times(tmp_path):
    # A CR-RC pulse with time constants a and b peaks at a b ln(a / b) / (a - b). With a 40 ns
    # differentiator and 10 kOhm into the load, b is 2, 10 and 20 ns, so the pulse peaks after
    # 6.307, 18.484 and 27.726 ns, and the change against 1 pF is 12.177 / 18.484 = 65.880 %.
    differentiator = 40e-9
    expected = []
    files = []
    for load in LOADS:
        integrator = 10e3 * load * 1e-12
        expected.append(
            differentiator * integrator / (differentiator - integrator)
            * math.log(differentiator / integrator)
        )
        time, volts = sample(crrc(differentiator, integrator), 0.05e-9)
        files.append(write_record(tmp_path / f"crrc_{load_name(load)}.dat", time, volts))
    print(f"* closed form {', '.join(f'{t * 1e9:.5g}' for t in expected)} ns")
    assert [round(t * 1e9, 3) for t in expected] == [6.307, 18.484, 27.726]

    result, figures = run_measure(*load_arguments(files))
    assert result.returncode == 0, result.stderr
    assert list(figures) == FIGURES
    for name, peak_time in zip(FIGURES, expected):
        assert figures[name] == pytest.approx(peak_time * 1e9, rel=1e-4)
    assert figures["peaking_change_pct"] == pytest.approx(65.880, abs=0.01)


# Limit

@pytest.mark.parametrize(
    "peak_times, change",
    [
        ([94.9e-9, 100e-9, 103e-9], 5.1),
        ([97e-9, 100e-9, 105.1e-9], 5.1),
        ([95.1e-9, 100e-9, 103e-9], 4.9),
        ([97e-9, 100e-9, 104.9e-9], 4.9),
    ],
    ids=["past_on_low_load", "past_on_high_load", "under_on_low_load", "under_on_high_load"],
)
def test_greatest_change_against_limit(tmp_path, peak_times, change):
    result, figures = run_measure(*load_arguments(write_set(tmp_path, peak_times)))
    assert result.returncode == 0, result.stderr
    assert list(figures) == FIGURES
    for name, peak_time in zip(FIGURES, peak_times):
        assert figures[name] == pytest.approx(peak_time * 1e9, rel=1e-4)
    assert figures["peaking_change_pct"] == pytest.approx(change, abs=0.01)
    assert (figures["peaking_change_pct"] > LIMIT_PCT) == (change > LIMIT_PCT)


@pytest.mark.parametrize(
    "peak_times", [[80.0, 100.0, 110.0], [110.0, 100.0, 80.0]], ids=["greatest_first", "greatest_last"]
)
def test_peaking_change_percent(peak_times):
    assert peaking_change_percent(LOADS, peak_times, 1) == pytest.approx(20.0)
    assert peaking_change_percent(LOADS, peak_times, 2) == pytest.approx(100 * 30 / peak_times[2])


def test_peaking_change_percent_limits():
    with pytest.raises(MeasureError, match="reference load 0.5 pF is not among the loads"):
        peaking_change_percent(LOADS, [1.0, 2.0, 3.0], 0.5)
    with pytest.raises(MeasureError, match="not positive"):
        peaking_change_percent(LOADS, [1.0, 0.0, 3.0], 1)
    with pytest.raises(MeasureError, match="no load other than the reference"):
        peaking_change_percent([1], [1.0], 1)


def test_load_names():
    assert [load_name(load) for load in (0.2, 1, 2, 0, 10, 1.5)] == [
        "0p2pf", "1pf", "2pf", "0pf", "10pf", "1p5pf",
    ]
    with pytest.raises(MeasureError, match="is negative"):
        load_name(-1)
    with pytest.raises(MeasureError, match="cannot name a figure"):
        load_name(1e-7)


# Broken inputs

def flat_record(folder):
    time, volts = sample(lambda t: 0.0, 0.5e-9)
    return write_record(folder / "load_flat.dat", time, volts)


def cut_record(folder):
    time, volts = sample(peaking_at(100e-9), 0.5e-9, stop=190e-9)
    return write_record(folder / "load_cut.dat", time, volts)


@pytest.mark.parametrize(
    "index, make, message",
    [
        (0, lambda folder: folder / "absent.dat", "absent.dat: file not found"),
        (1, lambda folder: CASES / "garbled_1pf.dat", "garbled_1pf.dat:43: column v(out)"),
        (2, flat_record, "load_flat.dat: greatest sample after t0 is the first one"),
        (2, cut_record, "load_cut.dat: greatest sample after t0 is the last one"),
    ],
    ids=["missing", "garbled", "flat", "cut_before_peak"],
)
def test_broken_record_fails(tmp_path, index, make, message):
    files = write_set(tmp_path, [97e-9, 100e-9, 103e-9])
    files[index] = make(tmp_path)
    result, figures = run_measure(*load_arguments(files))
    assert result.returncode == 1
    assert "kisaro.bench.measure: error:" in result.stderr
    assert message in result.stderr
    assert figures == {}


@pytest.mark.parametrize(
    "loads, reference, count, polarity, message",
    [
        (LOADS, 0.5, 3, -1, "reference load 0.5 pF is not among the loads"),
        (LOADS, 1, 2, -1, "2 pulse files but 3 loads"),
        ([0.2, 1, 1], 1, 3, -1, "a load is given twice"),
        ([1], 1, 1, -1, "no load other than the reference"),
        ([-0.2, 1, 2], 1, 3, -1, "load -0.2 pF is negative"),
        (LOADS, 1, 3, 1, "there is no pulse"),
    ],
    ids=["reference_not_a_load", "count_mismatch", "repeated_load", "only_reference",
         "negative_load", "wrong_polarity"],
)
def test_bad_options_fail(tmp_path, loads, reference, count, polarity, message):
    files = write_set(tmp_path, [97e-9, 100e-9, 103e-9])[:count]
    result, figures = run_measure(*load_arguments(files, loads, reference, polarity))
    assert result.returncode == 1
    assert message in result.stderr
    assert figures == {}
