import math
from dataclasses import dataclass

import numpy as np

from model import ModelError


@dataclass(frozen=True)
class LoopFilter:
    """Third-order passive filter: R1 in series with C1 and C2 from vcp to ground,
    R3 from vcp to vctrl and C3 from vctrl to ground."""

    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float

    def polynomials(self, time_unit=1.0):
        """Numerator and denominator of the transfer impedance vctrl / icp in
        powers of s * time_unit, highest first.

        Zt = (1 + s R1 C1) / (s C2 (1 + s R1 C1)(1 + s R3 C3) + s C1 (1 + s R3 C3) + s C3 (1 + s R1 C1))

        C2, R3 and C3 may be zero, which removes their element.
        """
        zero = np.array([self.r1_ohm * self.c1_f / time_unit, 1.0])
        pole3 = np.array([self.r3_ohm * self.c3_f / time_unit, 1.0])
        s = np.array([1.0, 0.0])
        c1, c2, c3 = (c / time_unit for c in (self.c1_f, self.c2_f, self.c3_f))
        denominator = np.polyadd(
            np.polyadd(c2 * np.polymul(s, np.polymul(zero, pole3)), c1 * np.polymul(s, pole3)),
            c3 * np.polymul(s, zero),
        )
        return np.trim_zeros(zero, "f"), np.trim_zeros(denominator, "f")

    def impedance(self, frequency_hz):
        """Transfer impedance from pump current to vctrl (ohm, complex) at a frequency."""
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        numerator, denominator = self.polynomials()
        return np.polyval(numerator, s) / np.polyval(denominator, s)

    def propagator(self):
        return FilterPropagator(self)


class FilterPropagator:
    """Exact advance of the filter's node voltages under a constant pump current.

    The nodes are the C1 top plate, vcp and vctrl. With C dv/dt = -G v + b i and
    D = C^-1/2, the matrix D G D is symmetric, so the state is carried in its
    eigenbasis, where every mode decays on its own and a step of any length is
    exact.
    """

    def __init__(self, loop_filter):
        f = loop_filter
        if min(f.r1_ohm, f.c1_f, f.c2_f, f.r3_ohm, f.c3_f) <= 0:
            raise ModelError("the stepped loop needs every filter element positive")
        g1 = 1.0 / f.r1_ohm
        g3 = 1.0 / f.r3_ohm
        conductance = np.array([[g1, -g1, 0.0], [-g1, g1 + g3, -g3], [0.0, -g3, g3]])
        scale = 1.0 / np.sqrt(np.array([f.c1_f, f.c2_f, f.c3_f]))
        rates, modes = np.linalg.eigh(scale[:, None] * conductance * scale[None, :])

        # rounding can leave the zero rate of the charge-holding mode a hair below zero
        self.rates = np.maximum(rates, 0.0)
        self.to_nodes = scale[:, None] * modes
        self.to_modes = modes.T / scale[None, :]
        self.drive = modes.T @ (scale * np.array([0.0, 1.0, 0.0]))
        self.c2_f = f.c2_f

    def modes(self, voltages):
        return self.to_modes @ np.asarray(voltages, dtype=float)

    def voltages(self, modes):
        return self.to_nodes @ modes

    def vcp(self, modes):
        return float(self.to_nodes[1] @ modes)

    def vctrl(self, modes):
        return float(self.to_nodes[2] @ modes)

    def step(self, duration):
        """Decay factors and the response to one ampere held for duration."""
        z = -self.rates * duration
        decay = np.exp(z)
        small = np.abs(z) < 1e-8
        safe = np.where(small, 1.0, z)
        held = np.where(small, duration * (1.0 + z / 2.0), duration * np.expm1(safe) / safe)
        return decay, held * self.drive

    def impulse(self, modes, charge):
        """A charge delivered at once, all of it onto C2 at vcp."""
        return modes + self.drive * charge
