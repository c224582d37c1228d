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
    """ENC_mfb and ENC_crrc in electrons for arrays of points, in chunks."""
    mfb_grid = bound.frequencies(bound.BOUND_BAND)
    band_grid = bound.frequencies(bound.BAND)
    mfb = np.empty(rho.shape)
    crrc = np.empty(rho.shape)
    for start in range(0, rho.size, CHUNK):
        part = slice(start, start + CHUNK)
        piece = model.Device(**{name: column(value, part) for name, value in vars(device).items()})
        transistor = noise.Transistor.at_bias(piece, column(rho, part), drain_current,
                                              column(width, part))
        mfb[part] = bound.matched_filter_enc(noise.input_current(transistor, front, mfb_grid),
                                             mfb_grid)
        crrc[part] = bound.crrc_enc(noise.input_current(transistor, front, band_grid),
                                    band_grid, tpeak)
    return mfb, crrc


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
    length, dropped, mfb, crrc = evaluate(fit, kit, power / kit.vsupply, rho, width, front, tpeak)
    shape = (points, points)
    return Sweep(rho=rho.reshape(shape), width=width.reshape(shape), length=length.reshape(shape),
                 enc_mfb=mfb.reshape(shape), enc_crrc=crrc.reshape(shape),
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
    mfb, crrc = enc(device, rho, drain_current, width, front, tpeak)
    return length, dropped, mfb, crrc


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
    return index, binding(result, index)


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
