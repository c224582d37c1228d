"""Quasi-static model of the input transistor."""

from dataclasses import dataclass, fields, replace

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ROOM_K = 300.15
MARGIN_SATURATION = 0.05


@dataclass(frozen=True)
class Device:
    """Fitted constants of one drawn length, in SI units; any field may be an array."""

    length: float
    vth: float
    esat: float
    vsat: float
    cox: float
    cov: float
    cgdo: float
    n: float
    shot: float = 1.0
    alpha: float = 1.0
    gamma: float = 2.0 / 3.0
    delta: float = 4.0 / 3.0
    c: float = 0.395
    kf: float = 0.0
    af: float = 1.0
    kb: float = 0.0
    kc: float = 1.0
    temperature: float = ROOM_K

    @classmethod
    def from_dict(cls, values, temperature=ROOM_K):
        names = {field.name for field in fields(cls)} - {"temperature"}
        missing = sorted(names - set(values))
        if missing:
            raise KeyError(f"missing constants: {', '.join(missing)}")
        return cls(**{name: values[name] for name in names}, temperature=temperature)

    def at(self, **changes):
        return replace(self, **changes)


def thermal_voltage(temperature):
    return BOLTZMANN * temperature / CHARGE


# Equations (1) and (2) of the reference, strong inversion

def gm_strong(power, vsupply, length, esat, rho):
    return 2 * power / (vsupply * length * esat) * (1 + rho / 2) / (rho * (1 + rho))


def cgs_strong(power, vsupply, vsat, esat, rho):
    return 2.0 / 3.0 * power / (vsupply * vsat * esat) * (1 + rho) / rho**2


# Current law with the smoothed overdrive

def slope_voltage(device):
    return 2 * device.n * thermal_voltage(device.temperature)


def effective_overdrive(device, vgs):
    """Smoothed overdrive 2 n Ut ln(1 + exp((Vgs - Vth) / 2 n Ut))."""
    scale = slope_voltage(device)
    return scale * np.logaddexp(0.0, (np.asarray(vgs) - device.vth) / scale)


def overdrive(device, rho):
    """Vgs - Vth that gives the normalised overdrive rho."""
    scale = slope_voltage(device)
    x = np.asarray(rho) * device.length * device.esat / scale
    return scale * (x + np.log(-np.expm1(-x)))


def current(device, rho, width):
    return width * device.cox * device.vsat * device.length * device.esat * rho**2 / (1 + rho)


def rho_from_current(device, drain_current, width):
    a = drain_current / (width * device.cox * device.vsat * device.length * device.esat)
    return (a + np.sqrt(a * a + 4 * a)) / 2


def rho_from_vgs(device, vgs):
    return effective_overdrive(device, vgs) / (device.length * device.esat)


def vgs(device, rho):
    return device.vth + overdrive(device, rho)


def onset(device, rho):
    """1 - exp(-Veff / 2 n Ut): the factor that takes gm from equation (1) to 1/(n Ut)."""
    return -np.expm1(-np.asarray(rho) * device.length * device.esat / slope_voltage(device))


def inversion(device, rho):
    """0 in weak inversion, 1 in strong inversion: source charge share of 2/3 W L Cox.

    kc scales the inversion coefficient, so that the onset of the channel charge can be
    fitted to the kit's gate capacitance.
    """
    ic = device.kc * (np.asarray(rho) * device.length * device.esat / slope_voltage(device)) ** 2
    qs = (np.sqrt(1 + 4 * ic) - 1) / 2
    return (2 * qs**2 + 4 * qs + 1.5) * qs / ((qs + 1) ** 2 * (2 * qs + 1))


# Small-signal figures at a drain current

def gm(device, rho, drain_current, vsupply=1.0):
    power = drain_current * vsupply
    return gm_strong(power, vsupply, device.length, device.esat, rho) * onset(device, rho)


def cgs_intrinsic(device, rho, drain_current, vsupply=1.0):
    power = drain_current * vsupply
    return cgs_strong(power, vsupply, device.vsat, device.esat, rho) * inversion(device, rho)


def cgs(device, rho, drain_current, width, vsupply=1.0):
    """Gate capacitance to source and bulk, overlap included."""
    power = drain_current * vsupply
    share = inversion(device, rho)
    depletion = 1.5 * (device.n - 1) / device.n
    intrinsic = cgs_strong(power, vsupply, device.vsat, device.esat, rho)
    return intrinsic * (share + depletion * (1 - share)) + device.cov * width


def cgd(device, width):
    return device.cgdo * width


def vdsat(device, rho):
    """Saturation voltage: 4 Ut in weak inversion, Veff / n in strong, velocity limited."""
    ut = thermal_voltage(device.temperature)
    veff = np.asarray(rho) * device.length * device.esat
    ic = (veff / slope_voltage(device)) ** 2
    long_channel = 2 * ut * np.sqrt(ic + 0.25) + 3 * ut
    limit = device.length * device.esat
    return long_channel * limit / (long_channel + limit)


def drain_noise_factor(device, rho):
    """Sid / (4 kT gm): shot n/2 in weak inversion, gamma/alpha in strong inversion."""
    share = inversion(device, rho)
    return device.n / 2 * device.shot * (1 - share) + device.gamma / device.alpha * share


def flicker_coefficient(device, drain_current, width):
    """kf at the current density, which rises as density^kb (density in A/m)."""
    return device.kf * (drain_current / width) ** device.kb
