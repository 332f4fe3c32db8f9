import math
import unittest

import numpy as np
from scipy.linalg import expm

from model.divider import Divider
from model.linear import OpenLoop
from model.loop_filter import LoopFilter

FREF = 200e6
GAIN = 0.15 * 1e6  # 150 mA MHz/V
R1, C1 = 5600.0, 120e-12


def closed_form_crossing(gain, ratio=32):
    """|T| = 1 for T = g (1 + s R1 C1) / (s^2 C1): w^4 = a^2 (1 + b^2 w^2)."""
    a = gain / ratio / C1
    b = R1 * C1
    square = (a * a * b * b + math.sqrt(a**4 * b**4 + 4.0 * a * a)) / 2.0
    return math.sqrt(square)


def zero_only():
    return LoopFilter(R1, C1, 0.0, 0.0, 0.0)


class ClosedFormMarginTest(unittest.TestCase):
    def test_zero_alone(self):
        loop = OpenLoop(GAIN, zero_only(), FREF, Divider(32), None, sampled=False)
        margin, crossing = loop.margin()
        omega = closed_form_crossing(GAIN)
        self.assertAlmostEqual(crossing, omega / (2 * math.pi), delta=1.0)
        self.assertAlmostEqual(margin, math.degrees(math.atan(omega * R1 * C1)), places=6)
        # about 4.18 MHz and 86.8 degrees
        self.assertAlmostEqual(crossing / 1e6, 4.18, delta=0.01)

    def test_sampling_delay_adds_half_a_period(self):
        loop = OpenLoop(GAIN, zero_only(), FREF, Divider(32), None, sampled=True)
        margin, crossing = loop.margin()
        omega = closed_form_crossing(GAIN)
        expected = math.degrees(math.atan(omega * R1 * C1) - omega * 0.5 / FREF)
        self.assertAlmostEqual(crossing, omega / (2 * math.pi), delta=1.0)
        self.assertAlmostEqual(margin, expected, places=6)

    def test_divider_delay(self):
        delay = 0.35e-9
        loop = OpenLoop(GAIN, zero_only(), FREF, Divider(32, delay), None, sampled=True)
        margin, _ = loop.margin()
        omega = closed_form_crossing(GAIN)
        expected = math.degrees(math.atan(omega * R1 * C1) - omega * (0.5 / FREF + delay))
        self.assertAlmostEqual(margin, expected, places=6)

    def test_ilfd_pole(self):
        corner = 57e6
        loop = OpenLoop(GAIN, zero_only(), FREF, Divider(32), corner, sampled=False)
        margin, crossing = loop.margin()
        omega = 2 * math.pi * crossing
        a, b, pole = GAIN / 32 / C1, R1 * C1, 2 * math.pi * corner
        magnitude = a * math.sqrt(1 + (omega * b) ** 2) / omega**2 / math.sqrt(1 + (omega / pole) ** 2)
        self.assertAlmostEqual(magnitude, 1.0, places=9)
        expected = math.degrees(math.atan(omega * b) - math.atan(omega / pole))
        self.assertAlmostEqual(margin, expected, places=6)
        self.assertLess(crossing, closed_form_crossing(GAIN) / (2 * math.pi))

    def test_gain_moves_the_crossing(self):
        low = OpenLoop(GAIN, zero_only(), FREF, Divider(32), None, sampled=False).unity_gain_hz()
        high = OpenLoop(2 * GAIN, zero_only(), FREF, Divider(32), None, sampled=False).unity_gain_hz()
        self.assertAlmostEqual(high, closed_form_crossing(2 * GAIN) / (2 * math.pi), delta=1.0)
        self.assertGreater(high / low, 1.9)


class BlockLagTest(unittest.TestCase):
    """Lags of the blocks at 4 MHz with the design values."""

    def loop(self, **options):
        return OpenLoop(GAIN, LoopFilter(R1, C1, 0.8e-12, 1000.0, 0.7e-12), FREF, **options)

    def test_reference_sampling(self):
        sampled = self.loop(sampled=True).phase_deg(4e6)
        unsampled = self.loop(sampled=False).phase_deg(4e6)
        self.assertAlmostEqual(unsampled - sampled, 3.6, places=9)

    def test_ilfd(self):
        self.assertAlmostEqual(self.loop(ilfd_corner_hz=57e6).ilfd_lag_deg(4e6), 4.01, places=2)

    def test_dividers(self):
        plain = self.loop(sampled=False).phase_deg(4e6)
        delayed = self.loop(sampled=False, divider=Divider(32, 0.35e-9)).phase_deg(4e6)
        self.assertAlmostEqual(plain - delayed, 0.504, places=9)

    def test_r3_c3(self):
        with_pole = LoopFilter(R1, C1, 0.8e-12, 1000.0, 0.7e-12).impedance(4e6)
        without = LoopFilter(R1, C1, 0.8e-12 + 0.7e-12, 0.0, 0.0).impedance(4e6)
        lag = math.degrees(np.angle(without) - np.angle(with_pole))
        self.assertAlmostEqual(lag, 1.0, delta=0.05)


class LoopFilterTest(unittest.TestCase):
    filter = LoopFilter(R1, C1, 0.8e-12, 1000.0, 0.7e-12)

    def test_impedance_against_nodal_solution(self):
        g1, g3 = 1 / R1, 1 / 1000.0
        for frequency in (1e4, 2.4e5, 4e6, 4e7, 2.3e8):
            s = 2j * math.pi * frequency
            admittance = np.array([
                [s * C1 + g1, -g1, 0],
                [-g1, g1 + g3 + s * 0.8e-12, -g3],
                [0, -g3, g3 + s * 0.7e-12],
            ])
            nodes = np.linalg.solve(admittance, np.array([0, 1, 0]))
            self.assertAlmostEqual(abs(self.filter.impedance(frequency) / nodes[2] - 1), 0.0, places=9)

    def test_propagator_against_matrix_exponential(self):
        c = np.array([C1, 0.8e-12, 0.7e-12])
        g1, g3 = 1 / R1, 1 / 1000.0
        conductance = np.array([[g1, -g1, 0], [-g1, g1 + g3, -g3], [0, -g3, g3]])
        a = -conductance / c[:, None]
        b = np.array([0.0, 1.0, 0.0]) / c
        augmented = np.zeros((4, 4))
        augmented[:3, :3] = a
        augmented[:3, 3] = b
        start = np.array([0.6, 0.7, 0.5])
        current = 1e-3
        propagator = self.filter.propagator()
        for duration in (1e-12, 3e-10, 5e-9, 1e-6):
            exact = expm(augmented * duration) @ np.append(start, current)
            decay, held = propagator.step(duration)
            modes = decay * propagator.modes(start) + held * current
            np.testing.assert_allclose(propagator.voltages(modes), exact[:3], rtol=0, atol=1e-9)

    def test_impulse_shares_its_charge(self):
        propagator = self.filter.propagator()
        modes = propagator.impulse(propagator.modes([0.6, 0.6, 0.6]), 1e-12)
        self.assertAlmostEqual(propagator.vcp(modes), 0.6 + 1e-12 / 0.8e-12, places=12)
        decay, _ = propagator.step(1e-3)
        settled = propagator.voltages(decay * modes)
        np.testing.assert_allclose(settled, 0.6 + 1e-12 / (C1 + 1.5e-12), atol=1e-12)


if __name__ == "__main__":
    unittest.main()
