"""Supply step measurement tests."""

import math
from pathlib import Path

import pytest

from measure_cli import run_measure

from kisaro.bench.measure import ELECTRONS_PER_FC, measure_supply, supply_excursions
from kisaro.spice import MeasureError

T0 = 100e-9
LEVEL = 0.45
ONE_FC = 8e-3


def write_record(path, time, volts):
    lines = [" time                    v(out)"]
    lines += [f" {t: .12e}  {v: .12e}" for t, v in zip(time, volts)]
    path.write_text("\n".join(lines) + "\n")
    return path


def step_record(path, dip, shift, stop=40e-6, step=5e-9):
    """A dip of the given depth 1 us after the step, then from 15 us a settling to a shifted
    level, so that the two do not overlap."""
    time = [i * step for i in range(round(stop / step) + 1)]
    volts = []
    for t in time:
        x = t - T0
        if x < 0:
            volts.append(LEVEL)
        else:
            bump = -dip * (x / 1e-6) * math.exp(1 - x / 1e-6)
            late = max(x - 15e-6, 0.0)
            volts.append(LEVEL + bump + shift * (1 - math.exp(-late / 3e-6)))
    return write_record(path, time, volts)


def pulse_record(path, amplitude=ONE_FC, peak=190e-9):
    time = [i * 1e-9 for i in range(701)]
    volts = [LEVEL - amplitude * ((t - T0) / peak) * math.exp(1 - (t - T0) / peak)
             if t >= T0 else LEVEL for t in time]
    return write_record(path, time, volts)


@pytest.mark.parametrize("dip, shift", [(0.6e-3, 0.3e-3), (0.3e-3, 0.6e-3)])
def test_excursions_with_and_against_the_signal(tmp_path, dip, shift):
    step = step_record(tmp_path / "step.dat", dip, shift)
    figures = measure_supply(step, pulse_record(tmp_path / "q1.dat"), T0, 1e-3, -1)
    print(figures)
    # The dip is the signal's direction for a falling pulse; the shift is against it
    assert math.isclose(figures["toward_mv"], dip * 1e3, rel_tol=0.02)
    assert math.isclose(figures["away_mv"], shift * 1e3, rel_tol=0.02)
    assert math.isclose(figures["shift_mv"], -shift * 1e3, rel_tol=0.02)
    assert math.isclose(figures["supply_e_per_mv"], dip / ONE_FC * ELECTRONS_PER_FC,
                        rel_tol=0.02)


def test_a_rising_signal_swaps_the_excursions(tmp_path):
    time = [i * 1e-8 for i in range(101)]
    volts = [LEVEL if t < T0 else LEVEL - 1e-3 for t in time]
    toward, away, shift = supply_excursions(time, volts, T0, +1)
    assert (toward, away) == (0.0, pytest.approx(1e-3))
    assert shift == pytest.approx(-1e-3)


def test_a_larger_step_scales_the_charge_per_millivolt(tmp_path):
    step = step_record(tmp_path / "step.dat", 1.2e-3, 0.6e-3)
    pulse = pulse_record(tmp_path / "q1.dat")
    one = measure_supply(step, pulse, T0, 2e-3, -1)
    assert math.isclose(one["supply_e_per_mv"], 0.6e-3 / ONE_FC * ELECTRONS_PER_FC,
                        rel_tol=0.02)


@pytest.mark.parametrize("step", [0.0, float("nan")])
def test_a_zero_or_missing_step_fails(tmp_path, step):
    with pytest.raises(MeasureError):
        measure_supply(step_record(tmp_path / "s.dat", 1e-3, 0), pulse_record(tmp_path / "q.dat"),
                       T0, step, -1)


def test_a_record_that_stops_at_the_step_fails(tmp_path):
    time = [i * 5e-9 for i in range(21)] + [105e-9]
    path = write_record(tmp_path / "step.dat", time, [LEVEL] * len(time))
    with pytest.raises(MeasureError, match="fewer than two samples"):
        measure_supply(path, pulse_record(tmp_path / "q1.dat"), T0, 1e-3, -1)


def test_a_flat_pulse_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure_supply(step_record(tmp_path / "s.dat", 1e-3, 0),
                       pulse_record(tmp_path / "q.dat", amplitude=0.0), T0, 1e-3, -1)


def test_missing_and_garbled_files_fail(tmp_path):
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(out)\n 0 0.45\n 1e-7 x\n")
    for step_file in (tmp_path / "missing.dat", garbled):
        result, _ = run_measure(*["supply", "--t0", "100e-9", "--polarity", "-1", "--step", "1e-3",
                              "--step-file", str(step_file),
                              "--pulse", str(pulse_record(tmp_path / "q1.dat"))])
        assert result.returncode == 1
        assert "error" in result.stderr
