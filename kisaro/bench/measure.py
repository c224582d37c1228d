"""Channel bench measurements."""

import argparse
import bisect
import math
import re
import sys
import tomllib
from pathlib import Path

from kisaro.spice import MeasureError, read_columns

ELEMENTARY_CHARGE = 1.602176634e-19
ELECTRONS_PER_FC = 1e-15 / ELEMENTARY_CHARGE
BASELINE_WINDOW = 50e-9
BASELINE_SAMPLES = 3
BAND_TOLERANCE = 1e-3
GAIN_CHARGE = 10.0
AMPLITUDE_CHARGE = 20.0


# Input checks

def check_finite(values, name):
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"{name} holds {value}")


def check_samples(x, y, x_name, y_name):
    if not x:
        raise MeasureError(f"{x_name} holds no samples")
    if len(x) != len(y):
        raise MeasureError(f"{x_name} has {len(x)} values but {y_name} has {len(y)}")
    check_finite(x, x_name)
    check_finite(y, y_name)


def check_increasing(values, name):
    for i in range(1, len(values)):
        if not values[i] > values[i - 1]:
            raise MeasureError(
                f"{name} is not increasing at point {i} ({values[i - 1]:g} then {values[i]:g})"
            )


# Pulse figures

def parabola_vertex(x0, y0, x1, y1, x2, y2):
    left, right = x0 - x1, x2 - x1
    rise_left, rise_right = y0 - y1, y2 - y1
    curvature = (left * rise_right - right * rise_left) / (left * right * (right - left))
    if not curvature < 0:
        return None
    slope = (rise_left - curvature * left * left) / left
    return y1 - slope * slope / (4 * curvature), x1 - slope / (2 * curvature)


def check_polarity(polarity):
    if polarity not in (1, -1):
        raise MeasureError(f"polarity must be +1 or -1, not {polarity}")


def baseline_level(time, volts, start):
    window = [v for t, v in zip(time, volts) if start - BASELINE_WINDOW <= t < start]
    if len(window) < BASELINE_SAMPLES:
        raise MeasureError(
            f"{len(window)} samples in the baseline window before {start:g} s, "
            f"{BASELINE_SAMPLES} needed"
        )
    return math.fsum(window) / len(window)


def refined_peak(time, signal, first, end):
    """Greatest of signal[first:end] as (value, time, index), refined unless at an end."""
    peak = max(range(first, end), key=signal.__getitem__)
    if peak in (first, end - 1):
        return signal[peak], time[peak], peak

    # Refine the peak by a parabola
    vertex = parabola_vertex(
        time[peak - 1], signal[peak - 1], time[peak], signal[peak], time[peak + 1], signal[peak + 1]
    )
    if vertex is None:
        return signal[peak], time[peak], peak
    return vertex[0], vertex[1], peak


def check_swing(signal, first, end, amplitude, what):
    """Fail when signal[first:end] swings further against the polarity than with it."""
    swing = -min(signal[first:end])
    if swing > amplitude:
        raise MeasureError(
            f"{what} swings {swing:g} V against the polarity but only {amplitude:g} V with it"
        )


def find_pulse(time, volts, t0, polarity):
    """Peak of a pulse after t0 as (amplitude, time after t0, index), and the signal."""
    check_samples(time, volts, "time", "volts")
    check_increasing(time, "time")
    check_finite([t0], "t0")
    check_polarity(polarity)

    # Average the baseline before the charge
    level = baseline_level(time, volts, t0)

    # Find the greatest sample after the charge
    start = bisect.bisect_left(time, t0)
    if start == len(time):
        raise MeasureError(f"no samples at or after t0 = {t0:g} s")
    signal = [polarity * (v - level) for v in volts]
    amplitude, peak_time, index = refined_peak(time, signal, start, len(time))
    return (amplitude, peak_time - t0, index), signal


def check_peaked(time, index):
    if index == len(time) - 1:
        raise MeasureError(
            f"greatest sample after t0 is the last one, at {time[index]:g} s, so the pulse "
            "has not peaked within the record"
        )


def pulse_peak(time, volts, t0, polarity):
    """Peak of a pulse after t0 as (amplitude, time after t0), failing if the record ends first."""
    (amplitude, peak_time, index), _ = find_pulse(time, volts, t0, polarity)
    check_peaked(time, index)
    return amplitude, peak_time


def whole_pulse_peak(time, volts, t0, polarity):
    """pulse_peak that fails unless the record holds a peak with the given polarity."""
    (amplitude, peak_time, index), signal = find_pulse(time, volts, t0, polarity)
    start = bisect.bisect_left(time, t0)
    if index == start:
        raise MeasureError(
            f"greatest sample after t0 is the first one, at {time[index]:g} s, so there is no pulse"
        )
    check_peaked(time, index)
    check_swing(signal, start, len(time), amplitude, "pulse")
    return amplitude, peak_time


def decay_time(time, volts, t0):
    """Time from the peak after t0 until the rise above the baseline falls to 1/e of it."""
    amplitude, peak_time = pulse_peak(time, volts, t0, 1)
    if not amplitude > 0:
        raise MeasureError(f"pulse amplitude {amplitude:g} V after t0 is not positive")
    level = baseline_level(time, volts, t0)
    target = amplitude / math.e
    peak_at = t0 + peak_time

    # Interpolate the first crossing of peak/e after the peak
    after = bisect.bisect_right(time, peak_at)
    for i in range(after, len(time)):
        if volts[i] - level > target:
            continue
        if i == after:
            raise MeasureError(
                f"pulse falls below peak/e at the first sample after its peak ({time[i]:g} s), "
                "so the record is too coarse"
            )
        above, below = volts[i - 1] - level, volts[i] - level
        crossing = time[i - 1] + (above - target) / (above - below) * (time[i] - time[i - 1])
        return crossing - peak_at
    raise MeasureError(
        f"pulse of {amplitude:g} V never falls to peak/e before the record ends at {time[-1]:g} s"
    )


def pulse_train(time, volts, t0, period, count, polarity):
    """First and last pulse amplitudes of a train and the baseline shift before the last."""
    check_samples(time, volts, "time", "volts")
    check_increasing(time, "time")
    check_finite([t0, period], "t0 or period")
    check_polarity(polarity)
    if not period > 0:
        raise MeasureError(f"period {period:g} s is not positive")
    if not period > BASELINE_WINDOW:
        raise MeasureError(
            f"period {period:g} s is not longer than the {BASELINE_WINDOW:g} s baseline window"
        )
    if count < 2:
        raise MeasureError(f"a train needs at least 2 pulses, not {count}")
    last_start = t0 + (count - 1) * period
    if not last_start < time[-1]:
        started = math.ceil((time[-1] - t0) / period) if time[-1] > t0 else 0
        raise MeasureError(
            f"record ends at {time[-1]:g} s, so only {started} of {count} pulses start within it"
        )
    level = baseline_level(time, volts, t0)
    signal = [polarity * (v - level) for v in volts]

    # Search each pulse up to the next charge, the last one to the end of the record
    peaks = []
    for number, start, stop in ((1, t0, t0 + period), (count, last_start, math.inf)):
        first, end = bisect.bisect_left(time, start), bisect.bisect_left(time, stop)
        if first == end:
            raise MeasureError(f"no samples from {start:g} to {stop:g} s for pulse {number}")
        amplitude, _, index = refined_peak(time, signal, first, end)
        if index == end - 1:
            raise MeasureError(
                f"pulse {number} at {start:g} s still rises at {time[index]:g} s, "
                "where its window ends"
            )
        check_swing(signal, first, end, amplitude, f"pulse {number}")
        peaks.append(amplitude)
    return peaks[0], peaks[1], polarity * (baseline_level(time, volts, last_start) - level)


def least_squares_line(charges, amplitudes):
    check_samples(charges, amplitudes, "charges", "amplitudes")
    if len(charges) < 3:
        raise MeasureError(f"{len(charges)} points for a line fit, at least 3 needed")
    if len(set(charges)) == 1:
        raise MeasureError(f"all charges are equal ({charges[0]:g})")

    mean_charge = math.fsum(charges) / len(charges)
    mean_amplitude = math.fsum(amplitudes) / len(amplitudes)
    spread = math.fsum((q - mean_charge) ** 2 for q in charges)
    covariance = math.fsum(
        (q - mean_charge) * (a - mean_amplitude) for q, a in zip(charges, amplitudes)
    )
    slope = covariance / spread
    return slope, mean_amplitude - slope * mean_charge


def inl_percent(charges, amplitudes):
    slope, intercept = least_squares_line(charges, amplitudes)
    deviation = max(abs(a - (slope * q + intercept)) for q, a in zip(charges, amplitudes))
    top = max(range(len(charges)), key=charges.__getitem__)
    full_scale = amplitudes[top]
    if not full_scale > 0:
        raise MeasureError(
            f"amplitude {full_scale:g} V at the largest charge {charges[top]:g} is not positive"
        )
    return 100 * deviation / full_scale


def gain_error_percent(currents, gains):
    """Greatest change of the gain against the gain at 0 nA, in percent.

    Only the 0 nA gain must be positive. A zero or negative gain at another current is a
    channel that has stopped responding, and it counts as an error of 100 % or more.
    """
    check_samples(currents, gains, "currents", "gains")
    if 0 not in currents:
        raise MeasureError("no pulse file for 0 nA")
    reference = gains[currents.index(0)]
    if not reference > 0:
        raise MeasureError(f"gain {reference + 0.0:g} mV/fC at 0 nA is not positive")
    if len(currents) < 2:
        raise MeasureError("no current other than 0 nA")
    return max(100 * abs(g / reference - 1) for i, g in zip(currents, gains) if i != 0)


# Noise figures

def integrated_noise(frequency, density, f_low, f_high):
    check_samples(frequency, density, "frequency", "density")
    check_increasing(frequency, "frequency")
    check_finite([f_low, f_high], "band")
    if not 0 <= f_low < f_high:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is not a valid band")
    if min(density) < 0:
        raise MeasureError(f"noise density {min(density):g} V/sqrt(Hz) is negative")
    if frequency[0] > f_low * (1 + BAND_TOLERANCE) or frequency[-1] < f_high * (1 - BAND_TOLERANCE):
        raise MeasureError(
            f"spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
            f"the band {f_low:g} to {f_high:g} Hz"
        )

    # Integrate the power density over the band
    low, high = max(f_low, frequency[0]), min(f_high, frequency[-1])
    power = [d * d for d in density]
    parts = []
    for i in range(len(frequency) - 1):
        f1, f2 = frequency[i], frequency[i + 1]
        left, right = max(f1, low), min(f2, high)
        if right <= left:
            continue
        step = (power[i + 1] - power[i]) / (f2 - f1)
        p_left = power[i] + step * (left - f1)
        p_right = power[i] + step * (right - f1)
        parts.append((right - left) * (p_left + p_right) / 2)
    return math.sqrt(math.fsum(parts))


def enc_electrons(noise_rms, amplitude_1fc):
    check_finite([noise_rms, amplitude_1fc], "noise or amplitude")
    if noise_rms < 0:
        raise MeasureError(f"rms noise {noise_rms:g} V is negative")
    if not amplitude_1fc > 0:
        raise MeasureError(f"1 fC amplitude {amplitude_1fc:g} V is not positive")
    return noise_rms / (amplitude_1fc / ELECTRONS_PER_FC)


def shot_noise_power(frequency, onoise, inoise, current, f_low, f_high):
    """Output power of the shot noise of a DC input current, through onoise / inoise."""
    check_samples(frequency, onoise, "frequency", "onoise")
    check_samples(frequency, inoise, "frequency", "inoise")
    check_finite([current], "current")
    if min(inoise) <= 0:
        raise MeasureError(f"input-referred noise {min(inoise):g} A/sqrt(Hz) is not positive")
    transfer = [o / i for o, i in zip(onoise, inoise)]
    gain_power = integrated_noise(frequency, transfer, f_low, f_high) ** 2
    return 2 * ELEMENTARY_CHARGE * abs(current) * gain_power


# Settling figures

def hold_samples(time, volts, hold):
    check_samples(time, volts, "time", "volts")
    check_increasing(time, "time")
    check_finite([hold], "hold")
    if not hold > 0:
        raise MeasureError(f"hold time {hold:g} s is not positive")
    if time[-1] - time[0] < hold:
        raise MeasureError(
            f"record of {time[-1] - time[0]:g} s is shorter than the hold time {hold:g} s"
        )
    start = time[-1] - hold
    return [v for t, v in zip(time, volts) if t >= start]


def settled(time, volts, low, high, hold):
    check_finite([low, high], "window")
    if low > high:
        raise MeasureError(f"window {low:g} to {high:g} is empty")
    return int(all(low <= v <= high for v in hold_samples(time, volts, hold)))


def final_value(time, volts, hold):
    window = hold_samples(time, volts, hold)
    return math.fsum(window) / len(window)


# Spec limits

def read_limits(path):
    try:
        with open(path, "rb") as file:
            document = tomllib.load(file)
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: cannot read limits ({error})") from None

    rows = document.get("spec")
    if not isinstance(rows, list) or not rows:
        raise MeasureError(f"{path}: no [[spec]] tables")
    limits = {}
    for row in rows:
        name = row.get("name") if isinstance(row, dict) else None
        if not isinstance(name, str):
            raise MeasureError(f"{path}: a [[spec]] table has no name")
        if name in limits:
            raise MeasureError(f"{path}: spec row {name} is given twice")
        limits[name] = row
    return limits


def limit(limits, name, key, path):
    if name not in limits:
        raise MeasureError(f"{path}: no spec row named {name}")
    value = limits[name].get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{path}: spec row {name} has no numeric {key}")
    return float(value)


def passes(figures, limits, path):
    enc_max = limit(limits, "enc", "max", path)
    gain_min = limit(limits, "gain", "min", path)
    gain_max = limit(limits, "gain", "max", path)
    return int(figures["enc_e"] <= enc_max and gain_min <= figures["gain_mv_fc"] <= gain_max)


# Benches

def progress(message):
    print(f"* {message}")


def in_file(path, measure, *arguments):
    """Run a measurement on columns of one file and name the file in its errors."""
    try:
        return measure(*arguments)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_pulse(path, t0, polarity, charge=None, column="v(out)"):
    data = read_columns(path, "time", column)
    time, volts = data["time"], data[column.lower()]

    # Take the greatest drift of a 0 fC record wherever it lies, since it holds no pulse to peak
    if charge == 0:
        (amplitude, peak_time, _), _ = in_file(path, find_pulse, time, volts, t0, polarity)
        return amplitude, peak_time
    return in_file(path, pulse_peak, time, volts, t0, polarity)


def peaking_span(charges, peak_times):
    """Least and greatest peaking time over the charges above zero."""
    timed = [(peak_time, charge) for charge, peak_time in zip(charges, peak_times) if charge > 0]
    if not timed:
        raise MeasureError("no charge above 0 fC to take a peaking time from")
    return min(timed), max(timed)


def measure_pulses(files, charges, t0, polarity, column="v(out)", span=False):
    if len(files) != len(charges):
        raise MeasureError(f"{len(files)} pulse files but {len(charges)} charges")
    if len(set(charges)) != len(charges):
        raise MeasureError("a charge is given twice")
    for needed in (GAIN_CHARGE, AMPLITUDE_CHARGE):
        if needed not in charges:
            raise MeasureError(f"no pulse file for {needed:g} fC")

    amplitudes, peak_times = [], []
    for path, charge in zip(files, charges):
        amplitude, peak_time = read_pulse(path, t0, polarity, charge, column)
        progress(f"{path}: {charge:g} fC peaks at {amplitude * 1e3:.4g} mV after {peak_time * 1e9:.4g} ns")
        amplitudes.append(amplitude)
        peak_times.append(peak_time)

    slope, _ = least_squares_line(charges, amplitudes)
    figures = {
        "gain_mv_fc": slope * 1e3,
        "tpeak_ns": peak_times[charges.index(GAIN_CHARGE)] * 1e9,
        "inl_pct": inl_percent(charges, amplitudes),
        "amp20_mv": amplitudes[charges.index(AMPLITUDE_CHARGE)] * 1e3,
    }

    # Give the least and the greatest peaking time under one name, so that a row holds both
    if span:
        (least, least_charge), (greatest, greatest_charge) = peaking_span(charges, peak_times)
        progress(f"peaking time least {least * 1e9:.5g} ns at {least_charge:g} fC, "
                 f"greatest {greatest * 1e9:.5g} ns at {greatest_charge:g} fC")
        figures["tpeak_charge_ns"] = [least * 1e9, greatest * 1e9]
    return figures


def measure_noise(spectrum, pulse, band, t0, polarity):
    data = read_columns(spectrum, "frequency", "onoise_spectrum")
    noise_rms = integrated_noise(data["frequency"], data["onoise_spectrum"], *band)
    progress(f"{spectrum}: {noise_rms * 1e6:.4g} uV rms from {band[0]:g} to {band[1]:g} Hz")

    amplitude, _ = read_pulse(pulse, t0, polarity)
    progress(f"{pulse}: 1 fC peaks at {amplitude * 1e3:.4g} mV")
    return {
        "enc_e": enc_electrons(noise_rms, amplitude),
        "noise_uv": noise_rms * 1e6,
        "amp1_mv": amplitude * 1e3,
    }


def short_name(column):
    name = column.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.replace(".", "_")


def measure_startup(files, windows, hold):
    figures = {}
    every_settled = True
    for path in files:
        data = read_columns(path, "time", *(name for name, _, _ in windows))
        for name, low, high in windows:
            key = f"{Path(path).stem}_{short_name(name)}"
            if key in figures:
                raise MeasureError(f"figure {key} would be given twice")
            volts = data[name.lower()]
            figures[key] = final_value(data["time"], volts, hold)
            held = settled(data["time"], volts, low, high, hold)
            state = "settled" if held else "not settled"
            progress(f"{path}: {name} ends at {figures[key]:.6g}, window {low:g} to {high:g}, {state}")
            every_settled = every_settled and held
    figures["settled"] = int(every_settled)
    return figures


def current_name(current):
    if current == 0:
        return "0"
    digits = f"{abs(current):g}"
    if not re.fullmatch(r"\d+(\.\d+)?", digits):
        raise MeasureError(f"current {current:g} nA cannot name a figure")
    return ("p" if current > 0 else "m") + digits.replace(".", "_")


def measure_leakage(files, currents, charge, t0, polarity, csa_column):
    """Gain and CSA level at each DC input current, and the worst change of the gain.

    The 0 nA pulse is the reference for every other gain, so it must be a whole pulse. At
    any other current the current itself may stop the channel, and a flat or reversed output
    is then the result to report rather than a broken record. Its amplitude is therefore the
    greatest excursion with the polarity, which is near zero or negative for such an output.
    An output that still moves with the polarity at the end of its record has not shown its
    peak, and fails.
    """
    if len(files) != len(currents):
        raise MeasureError(f"{len(files)} pulse files but {len(currents)} currents")
    if len(set(currents)) != len(currents):
        raise MeasureError("a current is given twice")
    if 0 not in currents:
        raise MeasureError("no pulse file for 0 nA")
    if not charge > 0:
        raise MeasureError(f"charge {charge:g} fC is not positive")
    names = [current_name(current) for current in currents]
    if len(set(names)) != len(names):
        raise MeasureError(f"currents {' '.join(f'{c:g}' for c in currents)} give a figure name twice")

    gains, levels, ends, peaks = [], [], [], []
    for path, current in zip(files, currents):
        data = read_columns(path, "time", "v(out)", csa_column)
        time, volts = data["time"], data["v(out)"]
        if current == 0:
            amplitude, reference_time = in_file(path, whole_pulse_peak, time, volts, t0, polarity)
        else:
            (amplitude, _, index), _ = in_file(path, find_pulse, time, volts, t0, polarity)
            peaks.append((path, time, index))
        level = in_file(path, baseline_level, time, data[csa_column.lower()], t0)
        progress(
            f"{path}: {current:g} nA peaks at {amplitude * 1e3 + 0.0:.4g} mV, "
            f"{csa_column} at {level:.4g} V"
        )
        gains.append(amplitude / charge * 1e3)
        levels.append(level)
        ends.append(time[-1])

    # Reject a record cut off before the 0 nA pulse peaks, since its amplitude would read low
    for path, end in zip(files, ends):
        if end < t0 + reference_time:
            raise MeasureError(
                f"{path}: record ends at {end:g} s, before the 0 nA pulse peaks at "
                f"{t0 + reference_time:g} s"
            )

    # Reject a record that reaches past the 0 nA peak but ends before its own
    for path, time, index in peaks:
        in_file(path, check_peaked, time, index)

    figures = {f"gain_{name}na": gain for name, gain in zip(names, gains)}
    figures.update({f"co_{name}na_v": level for name, level in zip(names, levels)})
    figures["gain_error_pct"] = gain_error_percent(currents, gains)
    return figures


def load_name(load):
    if load < 0:
        raise MeasureError(f"load {load:g} pF is negative")
    digits = f"{load:g}"
    if not re.fullmatch(r"\d+(\.\d+)?", digits):
        raise MeasureError(f"load {load:g} pF cannot name a figure")
    return digits.replace(".", "p") + "pf"


def peaking_change_percent(loads, peak_times, reference):
    """Greatest change of the peaking time against the one at the reference load, in percent."""
    check_samples(loads, peak_times, "loads", "peaking times")
    if reference not in loads:
        raise MeasureError(f"reference load {reference:g} pF is not among the loads")
    base = peak_times[loads.index(reference)]
    if not base > 0:
        raise MeasureError(f"peaking time {base:g} s at the reference load is not positive")
    others = [t for load, t in zip(loads, peak_times) if load != reference]
    if not others:
        raise MeasureError("no load other than the reference")
    return max(100 * abs(t - base) / base for t in others)


def measure_load(files, loads, reference, t0, polarity):
    if len(files) != len(loads):
        raise MeasureError(f"{len(files)} pulse files but {len(loads)} loads")
    if len(set(loads)) != len(loads):
        raise MeasureError("a load is given twice")
    if reference not in loads:
        raise MeasureError(f"reference load {reference:g} pF is not among the loads")
    if len(loads) < 2:
        raise MeasureError("no load other than the reference")
    names = [load_name(load) for load in loads]
    if len(set(names)) != len(names):
        raise MeasureError(f"loads {' '.join(f'{load:g}' for load in loads)} give a figure name twice")

    peak_times = []
    for path, load in zip(files, loads):
        data = read_columns(path, "time", "v(out)")
        amplitude, peak_time = in_file(
            path, whole_pulse_peak, data["time"], data["v(out)"], t0, polarity
        )
        progress(f"{path}: {load:g} pF peaks at {amplitude * 1e3:.4g} mV after {peak_time * 1e9:.5g} ns")
        peak_times.append(peak_time)

    figures = {f"tpeak_{name}_ns": peak_time * 1e9 for name, peak_time in zip(names, peak_times)}
    figures["peaking_change_pct"] = peaking_change_percent(loads, peak_times, reference)
    return figures


def measure_decay(path, t0, polarity, csa_column):
    data = read_columns(path, "time", "v(out)", csa_column)
    decay = in_file(path, decay_time, data["time"], data[csa_column.lower()], t0)
    _, peak_time = in_file(path, whole_pulse_peak, data["time"], data["v(out)"], t0, polarity)
    progress(
        f"{path}: {csa_column} decays in {decay * 1e6:.4g} us, "
        f"v(out) peaks after {peak_time * 1e9:.4g} ns"
    )
    return {"decay_us": decay * 1e6, "tpeak_ns": peak_time * 1e9, "decay_ratio": decay / peak_time}


def measure_shot_noise(spectrum, pulse, band, leak, t0, polarity):
    data = read_columns(spectrum, "frequency", "onoise_spectrum", "inoise_spectrum")
    noise_rms = integrated_noise(data["frequency"], data["onoise_spectrum"], *band)
    shot_power = shot_noise_power(
        data["frequency"], data["onoise_spectrum"], data["inoise_spectrum"], leak, *band
    )
    progress(
        f"{spectrum}: {noise_rms * 1e6:.4g} uV rms, {math.sqrt(shot_power) * 1e6:.4g} uV rms "
        f"of shot noise at {leak:g} A"
    )

    pulse_data = read_columns(pulse, "time", "v(out)")
    amplitude, _ = in_file(
        pulse, whole_pulse_peak, pulse_data["time"], pulse_data["v(out)"], t0, polarity
    )
    progress(f"{pulse}: 1 fC peaks at {amplitude * 1e3:.4g} mV")
    return {
        "enc_1na_e": enc_electrons(math.sqrt(noise_rms**2 + shot_power), amplitude),
        "shot_e": enc_electrons(math.sqrt(shot_power), amplitude),
    }


def measure_rate(path, t0, period, count, polarity, csa_column):
    """Pulse amplitudes and baseline shift of a train of equal charges.

    The first pulse is the single-pulse response up to the next charge, by causality, so
    the last pulse is compared with it.
    """
    data = read_columns(path, "time", "v(out)", csa_column)
    first, last, shift = in_file(
        path, pulse_train, data["time"], data["v(out)"], t0, period, count, polarity
    )
    if not first > 0:
        raise MeasureError(f"{path}: first pulse amplitude {first + 0.0:g} V is not positive")
    progress(
        f"{path}: pulse 1 peaks at {first * 1e3:.4g} mV, pulse {count} at {last * 1e3:.4g} mV "
        f"with the baseline {shift * 1e3:+.4g} mV off"
    )
    tenth = 100 * last / first
    return {
        "first_mv": first * 1e3,
        "last_mv": last * 1e3,
        "tenth_pct": tenth,
        "tenth_error_pct": abs(tenth - 100),
        "shift_mv": shift * 1e3,
        "co_max_v": max(data[csa_column.lower()]),
    }


def supply_excursions(time, volts, t0, polarity):
    """Greatest excursions of the output after a supply step at t0, with and against the
    signal's polarity, and the shift at the end of the record, all from the level before t0."""
    check_samples(time, volts, "time", "volts")
    check_increasing(time, "time")
    check_polarity(polarity)
    level = baseline_level(time, volts, t0)
    start = bisect.bisect_right(time, t0)
    if start > len(time) - 2:
        raise MeasureError(f"fewer than two samples after the step at {t0:g} s")
    deviations = [polarity * (v - level) for v in volts[start:]]
    return max(max(deviations), 0.0), max(max(-d for d in deviations), 0.0), deviations[-1]


def measure_supply(step_path, pulse_path, t0, step, polarity):
    """Output after a supply step, and the detector charge whose pulse is as large as the
    excursion with the signal's polarity."""
    check_finite([step], "step")
    if step == 0:
        raise MeasureError("the supply step is zero")
    data = read_columns(step_path, "time", "v(out)")
    toward, away, shift = in_file(step_path, supply_excursions, data["time"], data["v(out)"],
                                  t0, polarity)
    progress(f"{step_path}: {step * 1e3:+.4g} mV on the supply moves the output "
             f"{toward * 1e3:.4g} mV with the signal and {away * 1e3:.4g} mV against it, "
             f"and leaves it {shift * 1e3:+.4g} mV off")
    pulse = read_columns(pulse_path, "time", "v(out)")
    amplitude, _ = in_file(pulse_path, whole_pulse_peak, pulse["time"], pulse["v(out)"], t0,
                           polarity)
    progress(f"{pulse_path}: 1 fC peaks at {amplitude * 1e3:.4g} mV")
    per_millivolt = toward / amplitude * ELECTRONS_PER_FC / abs(step * 1e3)
    return {"toward_mv": toward * 1e3, "away_mv": away * 1e3, "shift_mv": shift * 1e3,
            "amp1_mv": amplitude * 1e3, "supply_e_per_mv": per_millivolt}


def run_pulse(arguments):
    return measure_pulses(arguments.files, arguments.charges, arguments.t0, arguments.polarity,
                          arguments.column, span=True)


def run_noise(arguments):
    return measure_noise(
        arguments.spectrum, arguments.pulse, arguments.band, arguments.t0, arguments.polarity
    )


def run_mc(arguments):
    limits = read_limits(arguments.limits)
    figures = measure_pulses(arguments.pulse_files, arguments.charges, arguments.t0, arguments.polarity)
    figures.update(
        measure_noise(
            arguments.spectrum, arguments.noise_pulse, arguments.band, arguments.t0, arguments.polarity
        )
    )
    figures["pass"] = passes(figures, limits, arguments.limits)
    return figures


def run_leakage(arguments):
    return measure_leakage(
        arguments.files, arguments.currents, arguments.charge, arguments.t0, arguments.polarity,
        arguments.csa_column,
    )


def run_feedback(arguments):
    figures = measure_decay(arguments.decay, arguments.t0, arguments.polarity, arguments.csa_column)
    figures.update(
        measure_shot_noise(
            arguments.spectrum, arguments.noise_pulse, arguments.band, arguments.leak, arguments.t0,
            arguments.polarity,
        )
    )
    return figures


def run_rate(arguments):
    return measure_rate(
        arguments.file, arguments.t0, arguments.period, arguments.count, arguments.polarity,
        arguments.csa_column,
    )


def run_load(arguments):
    return measure_load(
        arguments.files, arguments.loads, arguments.reference, arguments.t0, arguments.polarity
    )


def run_supply(arguments):
    return measure_supply(arguments.step_file, arguments.pulse, arguments.t0, arguments.step,
                          arguments.polarity)


def run_startup(arguments):
    windows = []
    for name, low, high in arguments.window:
        windows.append((name, finite_float(low), finite_float(high)))
    return measure_startup(arguments.files, windows, arguments.hold)


# Command line

class Parser(argparse.ArgumentParser):
    # Raise instead of exiting with code 2, so that every failure exits with 1.
    def error(self, message):
        raise MeasureError(message)


def finite_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def whole_number(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None


def build_parser():
    parser = Parser(prog="python3 -m kisaro.bench.measure", description="Channel bench measurements.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    # Add the pulse and noise options
    def add_timing(bench):
        bench.add_argument("--t0", type=finite_float, required=True, help="charge injection time (s)")
        bench.add_argument("--polarity", type=finite_float, required=True, help="+1 or -1")

    def add_pulses(bench, files_option):
        bench.add_argument(files_option, nargs="+", required=True, help="pulse files, one per charge")
        bench.add_argument("--charges", type=finite_float, nargs="+", required=True, help="charges (fC)")

    def add_noise(bench, pulse_option):
        bench.add_argument("--spectrum", required=True, help="output noise spectrum file")
        bench.add_argument(pulse_option, required=True, help="1 fC pulse file")
        bench.add_argument("--band", type=finite_float, nargs=2, required=True, metavar=("LOW", "HIGH"))

    pulse = benches.add_parser("pulse", help="gain, peaking time and INL")
    add_timing(pulse)
    add_pulses(pulse, "--files")
    pulse.add_argument("--column", default="v(out)", help="column of the pulse files to measure")
    pulse.set_defaults(run=run_pulse)

    noise = benches.add_parser("noise", help="integrated noise and ENC")
    add_timing(noise)
    add_noise(noise, "--pulse")
    noise.set_defaults(run=run_noise)

    mc = benches.add_parser("mc", help="pulse and noise figures of one sample against limits")
    add_timing(mc)
    add_pulses(mc, "--pulse-files")
    add_noise(mc, "--noise-pulse")
    mc.add_argument("--limits", required=True, help="TOML file with [[spec]] tables")
    mc.set_defaults(run=run_mc)

    leakage = benches.add_parser("leakage", help="gain and CSA level under DC input currents")
    add_timing(leakage)
    leakage.add_argument("--charge", type=finite_float, required=True, help="pulse charge (fC)")
    leakage.add_argument(
        "--currents", type=finite_float, nargs="+", required=True, help="DC input currents (nA)"
    )
    leakage.add_argument("--files", nargs="+", required=True, help="pulse files, one per current")
    leakage.add_argument("--csa-column", required=True, help="CSA output column")
    leakage.set_defaults(run=run_leakage)

    feedback = benches.add_parser("feedback", help="CSA decay and ENC under a DC input current")
    add_timing(feedback)
    feedback.add_argument("--csa-column", required=True, help="CSA output column")
    feedback.add_argument("--decay", required=True, help="1 fC pulse file of the CSA decay")
    feedback.add_argument(
        "--leak", type=finite_float, required=True, help="DC input current of the noise run (A)"
    )
    add_noise(feedback, "--noise-pulse")
    feedback.set_defaults(run=run_feedback)

    rate = benches.add_parser("rate", help="pile-up and baseline shift in a pulse train")
    add_timing(rate)
    rate.add_argument("--period", type=finite_float, required=True, help="charge spacing (s)")
    rate.add_argument("--count", type=whole_number, required=True, help="charges in the train")
    rate.add_argument("--file", required=True, help="pulse train file")
    rate.add_argument("--csa-column", required=True, help="CSA output column")
    rate.set_defaults(run=run_rate)

    load = benches.add_parser("load", help="peaking time against the output load")
    add_timing(load)
    load.add_argument("--loads", type=finite_float, nargs="+", required=True, help="output loads (pF)")
    load.add_argument("--reference", type=finite_float, required=True, help="reference load (pF)")
    load.add_argument("--files", nargs="+", required=True, help="pulse files, one per load")
    load.set_defaults(run=run_load)

    supply = benches.add_parser("supply", help="output after a step of the supply")
    add_timing(supply)
    supply.add_argument("--step", type=finite_float, required=True, help="supply step (V)")
    supply.add_argument("--step-file", required=True, help="output record of the step")
    supply.add_argument("--pulse", required=True, help="1 fC pulse file")
    supply.set_defaults(run=run_supply)

    startup = benches.add_parser("startup", help="final values and settling")
    startup.add_argument("--hold", type=finite_float, required=True, help="hold time at the end (s)")
    startup.add_argument(
        "--window", nargs=3, action="append", required=True, metavar=("NAME", "LOW", "HIGH")
    )
    startup.add_argument("--files", nargs="+", required=True)
    startup.set_defaults(run=run_startup)
    return parser


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value + 0.0:.6g}"


def main(argv=None):
    try:
        arguments = build_parser().parse_args(argv)
        figures = arguments.run(arguments)
    except (MeasureError, argparse.ArgumentTypeError) as error:
        print(f"kisaro.bench.measure: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {format_figure(each)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
