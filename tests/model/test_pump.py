import unittest

from model import ModelError
from model.pump import ChargePump

PHASES = [-60e-12, -20e-12, 20e-12, 60e-12]


def pump():
    # code 1 swept at 0.3 and 0.9 V: slope 1 mA inside +-20 ps about +5 ps,
    # 0.8 mA of output current beyond
    rows = []
    for zero, slope, current in ((5e-12, 1e-3, 0.8e-3), (-5e-12, 2e-3, 0.6e-3)):
        low = slope * (-20e-12 - zero)
        high = slope * (20e-12 - zero)
        rows.append([low - current * 40e-12, low, high, high + current * 40e-12])
    currents = [[0.4e-3, 0.3e-3], [0.8e-3, 0.6e-3], [1.6e-3, 1.2e-3]]
    return ChargePump(1, [0.3, 0.9], PHASES, rows, [0, 1, 2], currents)


class ChargePumpTest(unittest.TestCase):
    def test_table_points(self):
        self.assertAlmostEqual(pump().charge(20e-12, 0.3, 1), 15e-15, delta=1e-21)
        self.assertAlmostEqual(pump().charge(-20e-12, 0.9, 1), -30e-15, delta=1e-21)

    def test_interpolation_in_phase_and_vcp(self):
        # halfway in vcp the row is the mean of the two rows
        expected = (1e-3 * (0e-12 - 5e-12) + 2e-3 * (0e-12 + 5e-12)) / 2
        self.assertAlmostEqual(pump().charge(0.0, 0.6, 1), expected, delta=1e-21)

    def test_beyond_the_table_at_the_output_current(self):
        # at 0.3 V: 47 fC at +60 ps, then 0.8 mA for 40 ps more
        self.assertAlmostEqual(pump().charge(100e-12, 0.3, 1), 47e-15 + 32e-15, delta=1e-21)
        # at 0.9 V: -54 fC at -60 ps, then 0.6 mA for 190 ps more
        self.assertAlmostEqual(pump().charge(-250e-12, 0.9, 1), -30e-15 - 24e-15 - 114e-15, delta=1e-21)

    def test_code_scales_the_charge(self):
        for error in (-100e-12, -10e-12, 30e-12, 100e-12):
            swept = pump().charge(error, 0.3, 1)
            self.assertAlmostEqual(pump().charge(error, 0.3, 2), 2 * swept, delta=1e-21)
            self.assertAlmostEqual(pump().charge(error, 0.3, 0), swept / 2, delta=1e-21)

    def test_small_signal_slope_and_zero(self):
        zero, slope = pump().zero_crossing(0.3, 1)
        self.assertAlmostEqual(zero, 5e-12, delta=1e-18)
        self.assertAlmostEqual(slope, 1e-3, delta=1e-12)
        self.assertAlmostEqual(pump().slope(0.9, 2), 4e-3, delta=1e-12)
        self.assertAlmostEqual(pump().slope(0.9, 0), 1e-3, delta=1e-12)

    def test_current_holds_outside_the_sweep(self):
        self.assertEqual(pump().current(1.2, 1), 0.6e-3)
        self.assertEqual(pump().current(0.1, 1), 0.8e-3)

    def test_unknown_code_fails(self):
        with self.assertRaisesRegex(ModelError, "code 5"):
            pump().charge(0.0, 0.6, 5)

    def test_no_zero_crossing_fails(self):
        rows = [[1e-15, 2e-15, 3e-15, 4e-15]]
        offset = ChargePump(0, [0.6], PHASES, rows, [0], [[1e-3]])
        with self.assertRaisesRegex(ModelError, "pump.charge_c"):
            offset.slope(0.6, 0)
