import math
import unittest

from model import ModelError, ilfd
from tests.model.helpers import case, run_cli

# 6.2 to 6.6 GHz at the input: half-range 100 MHz and centre 6.4 GHz
LOW, HIGH = 6.2e9, 6.6e9


class IlfdTest(unittest.TestCase):
    def test_half_range_and_detuning(self):
        self.assertAlmostEqual(ilfd.half_range_hz(LOW, HIGH), 100e6, places=3)
        self.assertAlmostEqual(ilfd.detuning_hz(6.5e9, LOW, HIGH), 50e6, places=3)
        self.assertAlmostEqual(ilfd.detuning_hz(6.3e9, LOW, HIGH), -50e6, places=3)

    def test_corner_at_half_the_range(self):
        # sin(phi) = 0.5 leaves cos(phi) = 0.866 of the half-range
        for input_hz in (6.5e9, 6.3e9):
            self.assertAlmostEqual(ilfd.corner_hz(input_hz, LOW, HIGH) / 1e6, 86.603, places=3)
            self.assertAlmostEqual(abs(ilfd.lock_angle(input_hz, LOW, HIGH)), math.pi / 6, places=12)

    def test_centre_gives_the_whole_half_range(self):
        self.assertAlmostEqual(ilfd.corner_hz(6.4e9, LOW, HIGH) / 1e6, 100.0, places=6)

    def test_unlocked_fails(self):
        for input_hz in (6.6e9, 6.7e9, 6.2e9, 6.0e9):
            with self.assertRaisesRegex(ModelError, "not locked"):
                ilfd.corner_hz(input_hz, LOW, HIGH)

    def test_unlocked_plant_fails_figures(self):
        status, out, err = run_cli("figures", case("model_ilfd_unlocked.json"))
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "")
        self.assertEqual(len(err.splitlines()), 1)
        self.assertIn("not locked", err)
