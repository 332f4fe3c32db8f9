import math
import unittest

from model import ModelError
from model.settling import lock_cycles, settled_value


def decay(start, tau, count, final=0.0):
    return [final + start * math.exp(-k / tau) for k in range(count)]


class SettlingTest(unittest.TestCase):
    def test_decay_settles_after_ten_cycles(self):
        # 250 exp(-k/4) is within 25 ps from k = 9.2
        self.assertEqual(lock_cycles(decay(250e-12, 4.0, 80)), 10)

    def test_settled_value_is_the_mean_of_the_last_twenty(self):
        errors = decay(250e-12, 4.0, 80, 30e-12)
        expected = sum(errors[-20:]) / 20
        self.assertAlmostEqual(settled_value(errors), expected, delta=1e-18)
        self.assertAlmostEqual(settled_value(errors), 30e-12, delta=1e-15)

    def test_band_is_about_the_settled_value(self):
        self.assertEqual(lock_cycles(decay(250e-12, 4.0, 80, 30e-12)), 10)
        self.assertEqual(lock_cycles(decay(-250e-12, 4.0, 80, -30e-12)), 10)

    def test_long_tail_is_unsettled(self):
        # a 33-cycle tail leaves the last two 20-cycle means 25.7 ps apart
        tail = decay(250e-12, 33.0, 80)
        self.assertIsNone(settled_value(tail))
        self.assertEqual(lock_cycles(tail), 81)
        self.assertEqual(lock_cycles(decay(250e-12, 33.0, 60)), 61)

    def test_agreement_limit(self):
        # last means 4.9 and 5.1 ps apart
        near = [0.0] * 20 + [4.9e-12] * 20
        far = [0.0] * 20 + [5.1e-12] * 20
        self.assertIsNotNone(settled_value(near))
        self.assertIsNone(settled_value(far))

    def test_ringing_counts_its_last_excursion(self):
        errors = [250e-12 * math.exp(-k / 6.0) * math.cos(k * 0.5) for k in range(80)]
        # the last excursion beyond 25 ps is at cycle 13 (-26.5 ps)
        self.assertEqual(lock_cycles(errors), 14)

    def test_short_run_cannot_be_judged(self):
        with self.assertRaisesRegex(ModelError, "too short"):
            lock_cycles(decay(250e-12, 4.0, 30))

    def test_non_finite_error_fails(self):
        errors = decay(250e-12, 4.0, 80)
        errors[50] = float("nan")
        with self.assertRaises(ModelError):
            lock_cycles(errors)
