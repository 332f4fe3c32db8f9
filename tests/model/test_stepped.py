import unittest

import numpy as np

from model import ModelError, plant as plant_file
from model.divider import Divider
from model.figures import ilfd_corner_hz
from model.linear import OpenLoop
from model.pump import ChargePump
from model.settling import lock_cycles
from model.stepped import SUBSTEPS, SteppedLoop
from tests.model.helpers import case

# the linear plant: 300 MHz/V and a 0.5 mA charge slope at every phase
LINEAR_GAIN = 0.5e-3 * 300e6


def linear_plant():
    return plant_file.load(case("model_linear.json"))


def stepped(plant, band, code, divider=None, substeps=SUBSTEPS, pump=None):
    return SteppedLoop(
        plant.loop_filter,
        plant.bands[band],
        pump or plant.pump,
        code,
        divider or Divider(plant.divide),
        ilfd_corner_hz(plant),
        substeps=substeps,
    )


def open_loop(plant, gain, divider=None):
    divider = divider or Divider(plant.divide)
    return OpenLoop(gain, plant.loop_filter, plant.fref_hz, divider, ilfd_corner_hz(plant))


class LinearAgreementTest(unittest.TestCase):
    """On the linear plant the stepped loop must follow the linear loop."""

    def test_small_step_edge_by_edge(self):
        # the edge-by-edge linear loop holds the same sampling, so only the
        # pulse width tells them apart: within 0.1 % of a 10 ps step
        plant = linear_plant()
        for delay in (0.0, 0.35e-9):
            divider = Divider(32, delay)
            errors = stepped(plant, 9, 0, divider).run(10e-12, 80, 0.6)
            expected = open_loop(plant, LINEAR_GAIN, divider).sampled_error_response(80)
            self.assertLess(np.max(np.abs(errors / 10e-12 - expected)), 1e-3)

    def test_either_sign(self):
        plant = linear_plant()
        late = stepped(plant, 9, 0).run(10e-12, 60, 0.6)
        early = stepped(plant, 9, 0).run(-10e-12, 60, 0.6)
        self.assertLess(np.max(np.abs(late + early)) / 10e-12, 1e-3)

    def test_settling_against_the_continuous_loop(self):
        # the continuous loop carries the half-period delay, and its step
        # enters between edges, so the stepped loop leads it by about a cycle;
        # settling agrees within one cycle and the curves within 5 % of the step
        plant = linear_plant()
        errors = stepped(plant, 9, 0).run(250e-12, 80, 0.6)
        continuous = open_loop(plant, LINEAR_GAIN).error_response(81) * 250e-12
        self.assertLessEqual(abs(lock_cycles(errors) - lock_cycles(continuous[:80])), 1)
        self.assertLess(np.max(np.abs(errors - continuous[1:])) / 250e-12, 0.05)

    def test_pump_code_scales_the_gain(self):
        plant = linear_plant()
        slope = 0.5e-3
        doubled = ChargePump(
            0, [0.3, 0.9], [-1e-9, 1e-9], [[-slope * 1e-9, slope * 1e-9]] * 2,
            [0, 1], [[slope, slope], [2 * slope, 2 * slope]],
        )
        errors = stepped(plant, 9, 1, pump=doubled).run(10e-12, 80, 0.6)
        expected = open_loop(plant, 2 * LINEAR_GAIN).sampled_error_response(80)
        self.assertLess(np.max(np.abs(errors / 10e-12 - expected)), 1e-3)

    def test_first_cycle_is_the_step(self):
        plant = linear_plant()
        for start in (250e-12, 0.0, -30e-12):
            errors = stepped(plant, 9, 0, Divider(32, 0.2e-9)).run(start, 3, 0.6)
            self.assertEqual(errors[0], start)

    def test_slip_fails(self):
        # forty times the gain rings beyond half a period by cycle 8
        slope = 20e-3
        rows = [[-slope * 1e-9, slope * 1e-9]] * 2
        steep = ChargePump(0, [0.3, 0.9], [-1e-9, 1e-9], rows, [0], [[slope, slope]])
        with self.assertRaisesRegex(ModelError, "slip"):
            stepped(linear_plant(), 9, 0, pump=steep).run(1e-9, 40, 0.6)

    def test_start_beyond_half_a_period_fails(self):
        with self.assertRaisesRegex(ModelError, "half a reference period"):
            stepped(linear_plant(), 9, 0).run(2.6e-9, 40, 0.6)


class NonlinearPumpTest(unittest.TestCase):
    def test_dead_zone_holds_the_error(self):
        # no charge from -20 to +20 ps, so a step inside stays exactly where it is
        plant = plant_file.load(case("model_dead_zone.json"))
        for start in (15e-12, -12e-12):
            errors = stepped(plant, 9, 3).run(start, 40, plant.operating_vctrl_v)
            self.assertLess(np.max(np.abs(errors - start)), 1e-15)

    def test_dead_zone_differs_from_the_live_pump(self):
        plant = plant_file.load(case("model_typical.json"))
        errors = stepped(plant, 9, 3).run(15e-12, 40, plant.operating_vctrl_v)
        # the live pump pulls the error to its zero-charge phase near 6 ps
        self.assertLess(errors[-1], 10e-12)


class ReferenceFrequencyTest(unittest.TestCase):
    """A reference off the VCO's frequency at the start vctrl moves fb by a
    fixed step a cycle while the dead zone keeps the pump out of it."""

    def setUp(self):
        self.plant = plant_file.load(case("model_dead_zone.json"))
        self.vctrl = self.plant.operating_vctrl_v
        self.vco = self.plant.bands[9].frequency(self.vctrl)

    def run_at(self, offset):
        # the start sits at the dead zone's far side, so the drift crosses it
        fref = self.vco / 32 / (1 + offset)
        start = 15e-12 if offset > 0 else -15e-12
        return stepped(self.plant, 9, 3).run(start, 12, self.vctrl, fref), 1 / fref

    def test_step_a_cycle(self):
        # the vco 4e-4 fast against the reference: fb comes 2.0 ps earlier each cycle,
        # and 4e-4 slow: 2.0 ps later
        for offset in (4e-4, -4e-4):
            with self.subTest(offset=offset):
                errors, period = self.run_at(offset)
                steps = np.diff(errors[5:])
                expected = -offset * period / (1 + offset)
                self.assertAlmostEqual(expected * 1e12, -2.0 * np.sign(offset), delta=0.01)
                self.assertLess(np.max(np.abs(steps - expected)), 0.005e-12)

    def test_reference_at_the_vco_is_the_default(self):
        default = stepped(self.plant, 9, 3).run(15e-12, 12, self.vctrl)
        given = stepped(self.plant, 9, 3).run(15e-12, 12, self.vctrl, self.vco / 32)
        self.assertLess(np.max(np.abs(default - given)), 1e-18)

    def test_bad_reference_fails(self):
        for fref in (0.0, -200e6, float("nan"), float("inf")):
            with self.subTest(fref=fref):
                with self.assertRaisesRegex(ModelError, "reference frequency"):
                    stepped(self.plant, 9, 3).run(15e-12, 12, self.vctrl, fref)


class SubstepTest(unittest.TestCase):
    def test_halving_the_substep(self):
        # 250 ps step on the typical plant: no cycle moves by 0.1 ps
        plant = plant_file.load(case("model_typical.json"))
        band = plant.operating_band
        coarse = stepped(plant, band, 0).run(250e-12, 80, plant.operating_vctrl_v)
        fine = stepped(plant, band, 0, substeps=2 * SUBSTEPS).run(250e-12, 80, plant.operating_vctrl_v)
        self.assertLess(np.max(np.abs(coarse - fine)), 0.1e-12)


if __name__ == "__main__":
    unittest.main()
