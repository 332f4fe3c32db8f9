import unittest

import numpy as np

from model.vco import TuningCurve, spur_dbc
from tests.model.helpers import case, figures_of, run_cli

VCTRL = np.round(np.arange(0.25, 0.951, 0.1), 6)


def varactor(v):
    return 6.4e9 + 108e6 * np.tanh((v - 0.6) / 0.6) + 20e6 * (v - 0.6) ** 3


class TuningCurveTest(unittest.TestCase):
    def setUp(self):
        self.freq = varactor(VCTRL)
        self.curve = TuningCurve(VCTRL, self.freq)

    def test_passes_through_every_point(self):
        for v, f in zip(VCTRL, self.freq):
            self.assertAlmostEqual(self.curve.frequency(v), f, delta=1e-3)

    def test_slope_at_each_midpoint_is_the_secant(self):
        for i in range(len(VCTRL) - 1):
            middle = (VCTRL[i] + VCTRL[i + 1]) / 2
            secant = (self.freq[i + 1] - self.freq[i]) / (VCTRL[i + 1] - VCTRL[i])
            self.assertAlmostEqual(self.curve.gain(middle) / secant, 1.0, places=9)

    def test_gain_is_the_slope_of_the_frequency(self):
        for v in np.linspace(0.26, 0.94, 35):
            numeric = (self.curve.frequency(v + 1e-5) - self.curve.frequency(v - 1e-5)) / 2e-5
            self.assertAlmostEqual(numeric / self.curve.gain(v), 1.0, places=5)

    def test_gain_is_continuous_at_the_points(self):
        for v in VCTRL[1:-1]:
            self.assertAlmostEqual(self.curve.gain(v - 1e-9) / self.curve.gain(v + 1e-9), 1.0, places=6)

    def test_quadratic_curve_is_exact(self):
        curve = TuningCurve(VCTRL, 6e9 + 200e6 * VCTRL - 80e6 * VCTRL**2)
        for v in np.linspace(0.25, 0.95, 29):
            self.assertAlmostEqual(curve.gain(v), 200e6 - 160e6 * v, delta=1e-2)

    def test_gain_holds_outside_the_points(self):
        self.assertEqual(self.curve.gain(0.1), self.curve.gain(0.25))
        self.assertAlmostEqual(
            self.curve.frequency(1.05) - self.curve.frequency(0.95), 0.1 * self.curve.gain(0.95), delta=1e-3
        )


class SpurTest(unittest.TestCase):
    def test_known_ripple(self):
        # 20 log10(300e6 * 1e-3 / 4e8)
        self.assertAlmostEqual(spur_dbc(300e6, 1e-3, 200e6), -62.50, places=2)

    def test_doubling_the_ripple_adds_six_db(self):
        self.assertAlmostEqual(spur_dbc(300e6, 2e-3, 200e6) - spur_dbc(300e6, 1e-3, 200e6), 6.02, places=2)

    def test_figures_on_a_straight_curve(self):
        # 300 MHz/V and 1 mV at 200 MHz
        status, out, _ = run_cli("figures", case("model_linear.json"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures_of(out)["spur_dbc"], -62.50, places=2)
