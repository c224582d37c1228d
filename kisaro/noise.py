"""Noise of the input transistor and the front end, referred to the CSA input."""

from dataclasses import dataclass

import numpy as np

from kisaro import model
from kisaro.model import BOLTZMANN, CHARGE


@dataclass(frozen=True)
class FrontEnd:
    """What the input node sees besides the input transistor, in SI units."""

    cdet: float
    cf: float = 100e-15
    cpar: float = 0.0
    leakage: float = 0.0
    feedback_resistance: float = float("inf")
    feedback_current: float = 0.0
    temperature: float = model.ROOM_K

    def parallel_noise(self):
        """White current noise at the input: detector leakage and the feedback element."""
        shot = 2 * CHARGE * (abs(self.leakage) + abs(self.feedback_current))
        return shot + 4 * BOLTZMANN * self.temperature / self.feedback_resistance


@dataclass(frozen=True)
class Transistor:
    """Small-signal figures and noise constants of the input device at its bias."""

    gm: float
    cgs: float
    cgd: float
    cgs_intrinsic: float
    drain_factor: float
    alpha: float
    delta: float
    c: float
    kf: float
    af: float
    cox: float
    area: float
    temperature: float = model.ROOM_K

    @classmethod
    def at_bias(cls, device, rho, drain_current, width):
        return cls(
            gm=model.gm(device, rho, drain_current),
            cgs=model.cgs(device, rho, drain_current, width),
            cgd=model.cgd(device, width),
            cgs_intrinsic=model.cgs_intrinsic(device, rho, drain_current),
            drain_factor=model.drain_noise_factor(device, rho),
            alpha=device.alpha,
            delta=device.delta,
            c=device.c,
            kf=model.flicker_coefficient(device, drain_current, width),
            af=device.af,
            cox=device.cox,
            area=width * device.length,
            temperature=device.temperature,
        )


# Spectra of the transistor, one-sided, per hertz

def drain_thermal(transistor):
    """4 kT (gamma/alpha) gm, A^2/Hz."""
    return 4 * BOLTZMANN * transistor.temperature * transistor.drain_factor * transistor.gm


def gate_induced(transistor, frequency):
    """4 kT delta alpha (w Cgs)^2 / (5 gm), A^2/Hz."""
    omega = 2 * np.pi * np.asarray(frequency)
    kt4 = 4 * BOLTZMANN * transistor.temperature
    return kt4 * transistor.delta * transistor.alpha * (omega * transistor.cgs_intrinsic) ** 2 \
        / (5 * transistor.gm)


def gate_flicker(transistor, frequency):
    """Gate-referred 1/f voltage, kf / (Cox W L f^af), V^2/Hz."""
    return transistor.kf / (transistor.cox * transistor.area * np.asarray(frequency) ** transistor.af)


def input_capacitance(transistor, front):
    return front.cdet + transistor.cgs + transistor.cgd + front.cf + front.cpar


def terms(transistor, front, frequency):
    """Each part of the input-referred current noise, A^2/Hz.

    c is the imaginary part of the correlation of the gate and drain noise currents, both
    into the device, as in the reference. With a capacitive source it lowers the noise.
    """
    omega = 2 * np.pi * np.asarray(frequency)
    cin = input_capacitance(transistor, front)
    series = drain_thermal(transistor) / transistor.gm**2 * (omega * cin) ** 2
    gate = gate_induced(transistor, frequency)
    return {
        "series": series,
        "flicker": gate_flicker(transistor, frequency) * (omega * cin) ** 2,
        "gate": gate,
        "correlation": -2 * transistor.c * np.sqrt(gate * series),
        "parallel": front.parallel_noise() * np.ones_like(omega),
    }


def input_current(transistor, front, frequency):
    """Equivalent noise current at the CSA input, A^2/Hz."""
    return sum(terms(transistor, front, frequency).values())
