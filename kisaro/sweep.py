"""Sweep of normalised overdrive and width at fixed drain power."""

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

from kisaro import bound, model, noise

RHO_RANGE = (0.01, 10.0)
WIDTH_RANGE_UM = (1.0, 5000.0)
GRID_POINTS = 200
TABLE_POINTS = 4000
CHUNK = 4000
REASONS = ("length", "width", "valid", "headroom")


class SweepError(Exception):
    """A sweep without a usable optimum."""


@dataclass
class Sweep:
    """ENC over the grid, with the reason each dropped point was dropped."""

    rho: np.ndarray
    width: np.ndarray
    length: np.ndarray
    enc_mfb: np.ndarray
    enc_crrc: np.ndarray
    enc_least: np.ndarray
    flicker_low: np.ndarray
    parallel: float
    dropped: dict = field(default_factory=dict)

    @property
    def kept(self):
        return ~np.any(np.stack(list(self.dropped.values())), axis=0)

    def counts(self):
        return {reason: int(mask.sum()) for reason, mask in self.dropped.items()}


# Constants between the fitted lengths

def interpolate(lengths, key, at_length):
    """A constant between the fitted lengths, smooth in log L, held at the end values."""
    logs = np.log([entry["length"] for entry in lengths])
    curve = PchipInterpolator(logs, [entry[key] for entry in lengths], extrapolate=False)
    return curve(np.clip(np.log(at_length), logs[0], logs[-1]))


def device_at(lengths, at_length, temperature=model.ROOM_K):
    """A device whose constants follow log L between the fitted lengths."""
    names = ("vth", "esat", "vsat", "cox", "cov", "cgdo", "n", "kc", "shot", "alpha", "gamma",
             "delta", "c", "kf", "af", "kb")
    values = {name: interpolate(lengths, name, at_length) for name in names}
    return model.Device(length=at_length, temperature=temperature, **values)


def length_for(lengths, drain_current, rho, width):
    """Length that carries the drain current at rho and width, and whether it was fitted.

    The current law fixes L Esat Cox vsat = Id (1 + rho) / (W rho^2), which rises with L.
    Outside the fitted lengths the product is extended on its end slopes in log-log, so that
    a dropped point still has an estimate of its ENC.
    """
    fitted = np.array([entry["length"] for entry in lengths])
    table = np.geomspace(fitted.min(), fitted.max(), TABLE_POINTS)
    device = device_at(lengths, table)
    product = np.log(table * device.esat * device.cox * device.vsat)
    if np.any(np.diff(product) <= 0):
        raise SweepError("L Esat Cox vsat does not rise with length in the fit")
    logs = np.log(table)
    target = np.log(drain_current * (1 + rho) / (width * rho**2))
    found = np.interp(target, product, logs)
    low_slope = (logs[1] - logs[0]) / (product[1] - product[0])
    high_slope = (logs[-1] - logs[-2]) / (product[-1] - product[-2])
    found = np.where(target < product[0], logs[0] + (target - product[0]) * low_slope, found)
    found = np.where(target > product[-1], logs[-1] + (target - product[-1]) * high_slope, found)
    inside = (target >= product[0]) & (target <= product[-1])
    return np.exp(found), inside


# Noise of every point

def enc(device, rho, drain_current, width, front, tpeak):
    """ENC_mfb, ENC_crrc and the least ENC_mfb in electrons for arrays of points, in chunks,
    with the 1/f term at the bound's lowest frequency."""
    # The least bound takes the 1/f term as falling below the grid, as it does for af < 2
    if np.any(np.asarray(device.af) >= 2):
        raise SweepError(f"a flicker exponent af of {np.max(device.af):.3g} is not below 2, "
                         "so the bound's least value below its grid is not known")
    mfb_grid = bound.frequencies(bound.BOUND_BAND)
    band_grid = bound.frequencies(bound.BAND)
    found = {key: np.empty(rho.shape) for key in ("mfb", "crrc", "least", "flicker")}
    for start in range(0, rho.size, CHUNK):
        part = slice(start, start + CHUNK)
        piece = model.Device(**{name: column(value, part) for name, value in vars(device).items()})
        transistor = noise.Transistor.at_bias(piece, column(rho, part), drain_current,
                                              column(width, part))
        terms = noise.terms(transistor, front, mfb_grid)
        found["mfb"][part], found["least"][part] = bound.matched_filter_span(
            sum(terms.values()), mfb_grid, front.parallel_noise())
        found["flicker"][part] = terms["flicker"][..., 0]
        found["crrc"][part] = bound.crrc_enc(noise.input_current(transistor, front, band_grid),
                                             band_grid, tpeak)
    return found


def column(value, part):
    value = np.asarray(value)
    return value[part][:, None] if value.ndim else value


# The sweep

def run(fit, kit, power, front, tpeak, rho_range=RHO_RANGE, width_range=None,
        points=GRID_POINTS):
    """ENC over a log grid of rho and width at the drain power."""
    if not power > 0:
        raise SweepError(f"power must be positive, not {power}")
    if not front.cdet > 0:
        raise SweepError(f"detector capacitance must be positive, not {front.cdet}")
    width_range = width_range or tuple(w * 1e-6 for w in WIDTH_RANGE_UM)
    for name, (low, high) in (("rho", rho_range), ("width", width_range)):
        if not 0 < low < high:
            raise SweepError(f"the {name} grid must rise from a positive value, not "
                             f"{low:g} to {high:g}")
    rho_axis = np.geomspace(*rho_range, points)
    width_axis = np.geomspace(*width_range, points)
    rho, width = (grid.ravel() for grid in np.meshgrid(rho_axis, width_axis, indexing="ij"))
    length, dropped, found = evaluate(fit, kit, power / kit.vsupply, rho, width, front, tpeak)
    shape = (points, points)
    return Sweep(rho=rho.reshape(shape), width=width.reshape(shape), length=length.reshape(shape),
                 enc_mfb=found["mfb"].reshape(shape), enc_crrc=found["crrc"].reshape(shape),
                 enc_least=found["least"].reshape(shape),
                 flicker_low=found["flicker"].reshape(shape), parallel=front.parallel_noise(),
                 dropped={reason: dropped[reason].reshape(shape) for reason in REASONS})


def evaluate(fit, kit, drain_current, rho, width, front, tpeak):
    """Length, reasons to drop and ENC of each point (rho, width) at the drain current."""
    lengths = fit["lengths"]
    length, fitted = length_for(lengths, drain_current, rho, width)
    dropped = {"length": ~fitted | (length < kit.length_range[0]) | (length > kit.length_range[1]),
               "width": width < kit.finger_width_range[0]}
    low = interpolate(lengths, "rho_min", length)
    high = interpolate(lengths, "rho_max", length)
    density = drain_current / width
    span = fit["density_range"]
    dropped["valid"] = (rho < low) | (rho > high) | (density < span[0]) | (density > span[1])
    dropped["headroom"] = ~has_headroom(fit, kit, length, drain_current, width)
    device = device_at(lengths, length, front.temperature)
    return length, dropped, enc(device, rho, drain_current, width, front, tpeak)


def has_headroom(fit, kit, length, drain_current, width):
    """Vgs at the headroom corner covers both saturation voltages and the margin."""
    lengths = [{**entry["headroom"], "length": entry["length"]} for entry in fit["lengths"]]
    names = ("vth", "esat", "vsat", "cox", "n")
    values = {name: interpolate(lengths, name, length) for name in names}
    hot = model.Device(length=length, cov=0.0, cgdo=0.0, temperature=kit.headroom_temperature,
                       **values)
    rho = model.rho_from_current(hot, drain_current, width)
    cascode_length = np.full_like(length, kit.cascode_length)
    cascode_values = {name: interpolate(lengths, name, cascode_length) for name in names}
    cascode = model.Device(length=cascode_length, cov=0.0, cgdo=0.0,
                           temperature=kit.headroom_temperature, **cascode_values)
    cascode_rho = model.rho_from_current(cascode, drain_current, kit.cascode_width)
    needed = model.vdsat(hot, rho) + model.vdsat(cascode, cascode_rho) + model.MARGIN_SATURATION
    if kit.output_fraction is None:
        level = (1 + kit.followers) * model.vgs(hot, rho)
    else:
        level = kit.output_fraction * kit.headroom_vsupply
    return level >= needed


# The optimum

def optimum(result):
    """Index of the least ENC_mfb among kept points, with the bounds that hold it."""
    kept = result.kept
    if not kept.any():
        raise SweepError("every point of the grid was dropped: "
                         + ", ".join(f"{k} {v}" for k, v in result.counts().items()))
    scores = np.where(kept, result.enc_mfb, np.inf)
    index = np.unravel_index(np.argmin(scores), scores.shape)
    last = np.array(scores.shape) - 1
    if index[0] in (0, last[0]) or index[1] in (0, last[1]):
        edge = "rho" if index[0] in (0, last[0]) else "width"
        raise SweepError(
            f"the optimum lies on an edge of the {edge} grid (rho {result.rho[index]:.4g}, "
            f"W {result.width[index] * 1e6:.4g} um), so the true optimum is outside the grid")
    undecided_check(result, index)
    return index, binding(result, index)


def undecided_check(result, index):
    """Fail where the bound's lowest frequency could move the optimum.

    A kept point whose spectrum is not flat at that frequency has a bound that lies anywhere
    between its least and its reported value. When such a point is the optimum, or could
    beat it, the optimum is set by the integration limit and not by the device.
    """
    kept = result.kept
    undecided = kept & ~bound.decided(result.enc_mfb, result.enc_least)
    rivals = undecided & (result.enc_least < result.enc_mfb[index])
    if not (undecided[index] or rivals.any()):
        return
    if not undecided[index]:
        index = np.unravel_index(np.argmin(np.where(rivals, result.enc_least, np.inf)),
                                 rivals.shape)
    low = bound.BOUND_BAND[0]
    raise SweepError(
        f"the matched filter bound is not decided at {low:g} Hz, the lowest frequency of its "
        f"grid: at rho {result.rho[index]:.4g}, W {result.width[index] * 1e6:.4g} um the "
        f"parallel noise is {result.parallel:.3g} A^2/Hz and the 1/f term "
        f"{result.flicker_low[index]:.3g} A^2/Hz there, so the bound lies anywhere from "
        f"{result.enc_least[index]:.3g} e- to {result.enc_mfb[index]:.3g} e-; give the "
        f"detector leakage (--leakage) or the feedback element's noise (--feedback-current, "
        f"or leave it out for the resistor)")


def binding(result, index):
    """Reasons that dropped a neighbour of the optimum with a lower ENC_mfb."""
    best = result.enc_mfb[index]
    bounds = set()
    for di in (-1, 0, 1):
        for dj in (-1, 0, 1):
            neighbour = (index[0] + di, index[1] + dj)
            if not result.enc_mfb[neighbour] < best:
                continue
            bounds.update(reason for reason, mask in result.dropped.items() if mask[neighbour])
    return sorted(bounds, key=REASONS.index)
