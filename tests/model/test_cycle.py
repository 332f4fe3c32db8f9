import math
import random
import subprocess
import sys
import unittest

from model import ModelError, plant as plant_file
from model.coldstart import close_to_lock_s, lock_time_us
from model.cycle import (
    Controls, CyclePlant, FastPump, Ilfd, Scenario, Setup, estimated_frequency, filled_curves, load_setup,
    read_vco_table,
)
from model.vco import TuningCurve
from tests.model.helpers import ROOT, PlantFiles, case, modified, read_case

VCTRL = [0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95]
GAIN = 300e6


def straight(band):
    """Bands 58 MHz apart, band 8 at 6.4 GHz at 0.6 V, 300 MHz/V."""
    return TuningCurve(VCTRL, [6.4e9 + (band - 8) * 58e6 + GAIN * (v - 0.6) for v in VCTRL])


def linear_setup(fref_hz, ilfd=None, preset_tau_s=0.1e-6):
    plant = plant_file.load(case("model_linear.json"))
    curves = {band: straight(band) for band in range(16)}
    return Setup(fref_hz, curves, plant.loop_filter, plant.pump,
                 ilfd or Ilfd.from_tank(0.035, 0.0), preset_tau_s)


def run(plant, controls, steps):
    plant.apply(controls)
    edges, flagged = 0, 0
    for _ in range(steps):
        step = plant.step()
        edges += len(step.fb_half)
        flagged += step.flagged
    return edges, flagged


OPEN = Controls(pd_n=1, preset=1, div_rst=0, band=8, offset=16, icp=0)
HELD = Controls(pd_n=1, preset=1, div_rst=1, band=8, offset=16, icp=0)
CLOSED = Controls(pd_n=1, preset=0, div_rst=0, band=8, offset=16, icp=0)


def closed_loop(fref_hz, scenario=None, settle=400, seed=1):
    plant = CyclePlant(linear_setup(fref_hz), scenario, seed=seed)
    run(plant, HELD, settle)
    return plant


class OpenLoopTest(unittest.TestCase):
    def test_count_of_a_known_frequency(self):
        # band 8 at 0.6 V is 6.4 GHz, so fb_half toggles 1.01 times a reference period at 198.0198 MHz
        plant = CyclePlant(linear_setup(6.4e9 / 32 / 1.01))
        run(plant, HELD, 400)
        edges, _ = run(plant, OPEN, 2000)
        self.assertLessEqual(abs(edges - 2020), 1)

    def test_count_follows_the_band(self):
        plant = CyclePlant(linear_setup(200e6))
        run(plant, Controls(1, 1, 1, 9, 16, 0), 400)
        edges, _ = run(plant, Controls(1, 1, 0, 9, 16, 0), 2000)
        self.assertLessEqual(abs(edges - 2000 * (6.4e9 + 58e6) / 6.4e9), 1)

    def test_unlocked_ilfd_counts_its_own_frequency(self):
        # plateau of 3.5 % about code 16: code 26 is 5 % high and unlocked
        plant = CyclePlant(linear_setup(200e6))
        run(plant, Controls(1, 1, 1, 8, 26, 0), 400)
        edges, _ = run(plant, Controls(1, 1, 0, 8, 26, 0), 2000)
        self.assertFalse(plant.locked)
        self.assertLessEqual(abs(edges - 2000 * 1.05), 1)

    def test_divider_held_gives_no_edge(self):
        plant = CyclePlant(linear_setup(200e6))
        edges, _ = run(plant, HELD, 500)
        self.assertEqual(edges, 0)

    def test_first_edge_after_release(self):
        # released on a falling reference edge, fb comes 7 to 8 ILFD periods and the
        # divider delay later, near the next rising edge
        for seed in range(5):
            plant = CyclePlant(linear_setup(200e6), seed=seed)
            run(plant, HELD, 400)
            released = plant.time
            plant.apply(OPEN)
            step = plant.step()
            first = step.fb_half[0][0] - released
            ilfd = 2 / 6.4e9
            self.assertGreater(first, 7 * ilfd + 0.2e-9)
            self.assertLessEqual(first, 8 * ilfd + 0.3e-9 + 1e-15)

    def test_reset_drives_fb_half_low(self):
        plant = CyclePlant(linear_setup(200e6))
        run(plant, HELD, 400)
        plant.apply(OPEN)
        while not plant.fb_half:
            plant.step()
        held = plant.time
        plant.apply(HELD)
        step = plant.step()
        self.assertEqual(step.fb_half, [(held + 0.1e-9, 0)])
        self.assertEqual(plant.step().fb_half, [])

    def test_preset_time_constant(self):
        # 100 reference periods are one time constant from 0 V
        fref = 200e6
        plant = CyclePlant(linear_setup(fref, preset_tau_s=100 / fref))
        run(plant, HELD, 100)
        self.assertAlmostEqual(plant.vctrl, 0.6 * (1 - math.exp(-1)), delta=1e-6)
        run(plant, HELD, 100)
        self.assertAlmostEqual(plant.vctrl, 0.6 * (1 - math.exp(-2)), delta=1e-6)

    def test_power_down_holds_everything(self):
        plant = CyclePlant(linear_setup(200e6))
        edges, flagged = run(plant, Controls(0, 1, 0, 8, 16, 0), 200)
        self.assertEqual((edges, flagged, plant.vctrl), (0, 0, 0.0))


class ClosedLoopTest(unittest.TestCase):
    def test_pull_in_ends_where_the_curve_gives(self):
        for target in (0.45, 0.75):
            plant = closed_loop(straight(8).frequency(target) / 32)
            run(plant, CLOSED, 3000)
            self.assertAlmostEqual(plant.vctrl, target, delta=2e-3)
            self.assertEqual(plant.slips, [])
            error = sum(e for _, e in plant.errors[-100:]) / 100
            self.assertLess(abs(error), 20e-12)

    def test_slips_counted_out_of_reach(self):
        # clamped at 0.9 V the VCO runs 32 MHz short of 32 fref, one slip a microsecond
        fref = (straight(8).frequency(0.9) + 32e6) / 32
        plant = closed_loop(fref, Scenario(clamp_high_v=0.9))
        run(plant, CLOSED, 400)
        before = len(plant.slips)
        run(plant, CLOSED, int(round(10e-6 * fref)))
        self.assertLessEqual(abs(len(plant.slips) - before - 10), 1)

    def test_slips_counted_fast(self):
        fref = (straight(8).frequency(0.3) - 32e6) / 32
        plant = closed_loop(fref, Scenario(clamp_low_v=0.3))
        run(plant, CLOSED, 400)
        before = len(plant.slips)
        run(plant, CLOSED, int(round(10e-6 * fref)))
        self.assertLessEqual(abs(len(plant.slips) - before - 10), 1)

    def test_lock_det_threshold_both_signs(self):
        fref = straight(8).frequency(0.6) / 32
        for offset, flags in ((0.2e-9, 0), (-0.2e-9, 0), (0.4e-9, 1000), (-0.4e-9, 1000)):
            plant = closed_loop(fref, Scenario(detector_offset_s=offset))
            run(plant, CLOSED, 3000)
            _, flagged = run(plant, CLOSED, 1000)
            self.assertEqual(flagged, flags, f"offset {offset}")
            self.assertAlmostEqual(sum(e for _, e in plant.errors[-100:]) / 100, offset, delta=20e-12)

    def test_dead_pump_holds_vctrl(self):
        fref = (straight(8).frequency(0.6) + 20e6) / 32
        plant = closed_loop(fref, Scenario(dead_pump=True))
        run(plant, CLOSED, 2000)
        self.assertAlmostEqual(plant.vctrl, 0.6, delta=1e-6)
        # 20 MHz at the VCO is 0.625 MHz at fb: 6.25 slips in 2000 periods of 5 ns
        self.assertIn(len(plant.slips), (6, 7))

    def test_drift_moves_the_lock_point(self):
        fref = straight(8).frequency(0.6) / 32
        scenario = Scenario(drift_hz=-30e6, drift_start_s=1e-6, drift_duration_s=2e-6)
        plant = closed_loop(fref, scenario)
        run(plant, CLOSED, 3000)
        self.assertAlmostEqual(plant.vctrl, 0.7, delta=2e-3)

    def test_ceiling_stops_a_band(self):
        fref = (straight(8).frequency(0.6) + 5e6) / 32
        plant = closed_loop(fref, Scenario(ceilings={8: straight(8).frequency(0.6)}))
        # 5 MHz short: one slip in 6.4 us
        run(plant, CLOSED, 2600)
        self.assertIn(len(plant.slips), (1, 2))
        self.assertGreater(plant.vctrl, 0.9)


class MonitorTest(unittest.TestCase):
    def settled(self, target, scenario=None):
        plant = closed_loop(straight(8).frequency(target) / 32, scenario)
        plant.apply(CLOSED)
        for _ in range(3000):
            step = plant.step()
        return plant, step

    def test_window_and_both_sides(self):
        for target, flags in ((0.6, (0, 0)), (0.2, (0, 1)), (1.05, (1, 0)), (0.3, (0, 0)), (0.9, (0, 0))):
            plant, step = self.settled(target)
            self.assertAlmostEqual(plant.vctrl, target, delta=2e-3)
            self.assertEqual((step.vc_high, step.vc_low), flags, f"vctrl {target} V")
            self.assertEqual(plant.monitor(), flags)

    def test_thresholds_from_the_setup(self):
        plant, _ = self.settled(0.6)
        v = plant.vctrl
        for high, low, flags in ((v + 1e-3, v - 1e-3, (0, 0)), (v - 1e-3, 0.25, (1, 0)), (0.95, v + 1e-3, (0, 1))):
            plant.setup.monitor_high_v, plant.setup.monitor_low_v = high, low
            self.assertEqual(plant.monitor(), flags)

    def test_clamp_at_the_rail(self):
        # 1 MHz beyond the band's reach at the rail: vctrl_mon sees the rail and the VCO sits there
        rail = 1.05
        fref = (straight(8).frequency(rail) + 1e6) / 32
        plant = closed_loop(fref, Scenario(clamp_high_v=rail))
        run(plant, CLOSED, 2000)
        step = plant.step()
        self.assertGreater(plant.vctrl, rail)
        self.assertEqual((step.vc_high, step.vc_low), (1, 0))
        self.assertAlmostEqual(plant.vco_frequency(plant.vctrl, plant.time), straight(8).frequency(rail), delta=1.0)

    def test_clamp_inside_the_window_hides_the_filter(self):
        fref = (straight(8).frequency(0.9) + 32e6) / 32
        plant = closed_loop(fref, Scenario(clamp_high_v=0.9))
        run(plant, CLOSED, 2000)
        self.assertGreater(plant.vctrl, 0.95)
        self.assertEqual(plant.monitor(), (0, 0))

    def test_off_when_powered_down_and_clear_in_preset(self):
        plant = CyclePlant(linear_setup(200e6), Scenario(clamp_low_v=0.0, clamp_high_v=0.0))
        plant.apply(Controls())
        step = plant.step()
        self.assertEqual((step.vc_high, step.vc_low), (0, 0))
        plant.apply(HELD)
        step = plant.step()
        self.assertEqual((step.vc_high, step.vc_low), (0, 1))
        plant = CyclePlant(linear_setup(200e6))
        plant.apply(HELD)
        for _ in range(400):
            step = plant.step()
        self.assertEqual((step.vc_high, step.vc_low), (0, 0))

    def test_shift_moves_the_whole_band(self):
        # 20 MHz down at 300 MHz/V puts the lock point 67 mV higher
        plant, _ = self.settled(0.6, Scenario(shifts={8: -20e6}))
        self.assertAlmostEqual(plant.vctrl, 0.6 + 20e6 / GAIN, delta=2e-3)
        plant, _ = self.settled(0.6, Scenario(shifts={9: -20e6}))
        self.assertAlmostEqual(plant.vctrl, 0.6, delta=2e-3)


class SpeedTest(unittest.TestCase):
    """The plant's shortcuts give what the plain calls give, to the last bit."""

    def test_filter_halves(self):
        plant = CyclePlant(linear_setup(200e6))
        network = plant.filter
        modes = network.modes([0.61, 0.58, 0.6])
        for duration in (2.5e-9, 1e-12, 1e-22):
            for current in (0.0, 1.2e-4, -3e-5):
                self.assertEqual(network.advance_halves(modes, duration, current),
                                 (network.advance(modes, duration / 2.0, current), network.advance(modes, duration, current)))

    def test_band_frequencies(self):
        scenario = Scenario(clamp_low_v=0.3, clamp_high_v=0.9, shifts={8: -7e6}, ceilings={8: 6.45e9})
        plant = CyclePlant(linear_setup(200e6), scenario)
        plant.apply(CLOSED)
        voltages = [0.1, 0.3, 0.45, 0.6123, 0.8, 0.95]
        self.assertEqual(plant.band_frequencies(voltages), [plant.band_frequency(v) for v in voltages])
        self.assertEqual(plant.band_frequencies([0.95]), [6.45e9])

    def test_lock_without_drift(self):
        # codes 9 to 23 lock; with no drift the VCO's ratio to nominal is exactly 1
        plant = CyclePlant(linear_setup(200e6))
        for code in range(32):
            plant.apply(Controls(1, 1, 0, 8, code, 0))
            plant.check_lock(1.0)
            nominal = plant.band_frequency(plant.vctrl)
            self.assertEqual(plant.locked, plant.ilfd.locks(code, (nominal + 0.0) / nominal), code)
            self.assertEqual(plant.locked, 9 <= code <= 23, code)

    def test_lock_with_drift(self):
        # 4 % of drift moves code 16 off the 3.5 % plateau and code 24 onto it
        scenario = Scenario(drift_hz=0.04 * 6.4e9, drift_start_s=0.0)
        plant = CyclePlant(linear_setup(200e6), scenario)
        plant.apply(Controls(1, 1, 0, 8, 16, 0))
        plant.check_lock(1.0)
        self.assertFalse(plant.locked)
        plant.apply(Controls(1, 1, 0, 8, 24, 0))
        plant.check_lock(1.0)
        self.assertTrue(plant.locked)

    def test_tables_shared(self):
        setup = linear_setup(200e6)
        first = CyclePlant(setup)
        second = CyclePlant(setup)
        self.assertEqual(first.curves[8].frequency(0.61), second.curves[8].frequency(0.61))
        self.assertIs(first.curves[8].values, second.curves[8].values)
        fresh = [setup.curves[8].frequency(-0.3 + k * 0.002) for k in range(901)]
        self.assertEqual(second.curves[8].values, fresh)


class IlfdTest(unittest.TestCase):
    def test_plateau_of_lock_range_and_tank(self):
        cases = {(0.035, 0.0): (9, 23), (0.025, 0.0125): (9, 18), (0.02, -0.0175): (16, 23),
                 (0.03, 0.04): (2, 14), (0.03, -0.04): (18, 30), (0.01, 0.0): (14, 18)}
        for (lock_range, tank), (low, high) in cases.items():
            ilfd = Ilfd.from_tank(lock_range, tank)
            codes = [code for code in range(32) if ilfd.locks(code)]
            self.assertEqual((codes[0], codes[-1], len(codes)), (low, high, high - low + 1), (lock_range, tank))

    def test_plateau_from_the_model_bench(self):
        ilfd = Ilfd.from_plateau(6.144e9, 6.72e9, 9, 27)
        self.assertEqual([code for code in range(32) if ilfd.locks(code)], list(range(9, 28)))
        self.assertAlmostEqual(ilfd.half_range, 0.576 / 12.864)

    def test_hole(self):
        ilfd = Ilfd.from_tank(0.035, 0.0, holes=(16,))
        self.assertFalse(ilfd.locks(16))
        self.assertTrue(ilfd.locks(15) and ilfd.locks(17))
        # the hole counts off, as a bank step that misses would
        self.assertAlmostEqual(ilfd.ratio(16), 1.07)

    def test_bad_plateau(self):
        with self.assertRaises(ModelError):
            Ilfd.from_plateau(6.144e9, 6.72e9, 20, 9)
        with self.assertRaises(ModelError):
            Ilfd.from_plateau(6.72e9, 6.144e9, 9, 27)


class PumpTest(unittest.TestCase):
    def test_fast_pump_matches_the_model(self):
        pump = plant_file.load(case("model_typical.json")).pump
        fast = FastPump(pump)
        rng = random.Random(3)
        for _ in range(200):
            error = rng.uniform(-2e-9, 2e-9)
            vcp = rng.uniform(0.1, 1.1)
            code = rng.choice(pump.codes)
            self.assertAlmostEqual(fast.charge(error, vcp, code), pump.charge(error, vcp, code), delta=1e-20)
            self.assertAlmostEqual(fast.current(vcp, code), pump.current(vcp, code), delta=1e-15)


class FilesTest(unittest.TestCase):
    def setUp(self):
        self.files = PlantFiles()

    def tearDown(self):
        self.files.close()

    def table(self, text):
        path = f"{self.files.folder.name}/table.txt"
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def good_table(self):
        return "".join(f"{b} {v} {6.0e9 + b * 5e7 + 3e8 * v}\n" for b in range(16) for v in (0.3, 0.6, 0.9))

    def test_vco_table(self):
        curves = read_vco_table(self.table("# comment\n" + self.good_table()))
        self.assertEqual(sorted(curves), list(range(16)))
        self.assertAlmostEqual(curves[5].frequency(0.6), 6.0e9 + 2.5e8 + 1.8e8, delta=1.0)

    def test_vco_table_copied_from_ci(self):
        curves = read_vco_table(case("logic_vco_typ.txt"))
        self.assertAlmostEqual(curves[8].frequency(0.6), 6467096111.595396, delta=1.0)

    def test_vco_table_broken(self):
        good = self.good_table().splitlines(keepends=True)
        broken = {
            "garbled": good[:5] + ["5 0.6 abc\n"] + good[6:],
            "short line": good[:5] + ["5 0.6\n"] + good[6:],
            "missing band": [line for line in good if not line.startswith("15 ")],
            "falling": good[:3] + ["1 0.3 7e9\n"] + good[4:],
            "other voltages": good[:3] + ["1 0.35 6.1e9\n"] + good[4:],
        }
        for what, lines in broken.items():
            with self.assertRaises(ModelError, msg=what):
                read_vco_table(self.table("".join(lines)))
        with self.assertRaises(ModelError):
            read_vco_table(f"{self.files.folder.name}/none.txt")

    def plant(self):
        data = read_case("logic_plant_typ.json")
        data["ilfd"]["plateau_low"] = 9
        data["ilfd"]["plateau_high"] = 27
        data["search"] = {"vctrl_v": 0.6, "freq_hz": {"8": 6.45e9, "4": 6.23e9, "12": 6.69e9, "6": 6.34e9}}
        return data

    def test_existing_reader_takes_the_new_keys(self):
        loaded = plant_file.load(self.files.write(self.plant()))
        self.assertEqual((loaded.ilfd.plateau_low, loaded.ilfd.plateau_high), (9, 27))
        self.assertEqual(loaded.search_hz[12], 6.69e9)
        older = plant_file.load(case("logic_plant_typ.json"))
        self.assertIsNone(older.search_hz)

    def test_filled_curves(self):
        loaded = plant_file.load(self.files.write(self.plant()))
        curves = filled_curves(loaded)
        self.assertEqual(sorted(curves), list(range(16)))
        self.assertAlmostEqual(curves[12].frequency(0.6), 6.69e9, delta=1.0)
        self.assertAlmostEqual(curves[11].frequency(0.6), 6.45e9 + 0.75 * 0.24e9, delta=1.0)
        self.assertIs(curves[7], loaded.bands[7])
        # band 13 takes band 10's shape
        self.assertAlmostEqual(curves[13].frequency(0.9) - curves[13].frequency(0.6),
                               loaded.bands[10].frequency(0.9) - loaded.bands[10].frequency(0.6), delta=1.0)

    def test_estimated_frequency(self):
        probed = {4: 6.2e9, 8: 6.4e9, 12: 6.6e9}
        self.assertAlmostEqual(estimated_frequency(probed, 6), 6.3e9)
        self.assertAlmostEqual(estimated_frequency(probed, 14), 6.7e9)
        self.assertAlmostEqual(estimated_frequency(probed, 0), 6.0e9)
        with self.assertRaises(ModelError):
            estimated_frequency({8: 6.4e9}, 6)

    def test_cold_start_needs_the_new_keys(self):
        older = str(case("logic_plant_typ.json"))
        with self.assertRaisesRegex(ModelError, "band search"):
            load_setup(older, 200e6)
        no_plateau = self.plant()
        del no_plateau["ilfd"]["plateau_low"], no_plateau["ilfd"]["plateau_high"]
        with self.assertRaisesRegex(ModelError, "plateau"):
            load_setup(self.files.write(no_plateau), 200e6)
        self.assertEqual(load_setup(self.files.write(self.plant()), 200e6).corner, "typ")

    def test_new_keys_broken(self):
        changes = {
            "plateau word": lambda p: p["ilfd"].__setitem__("plateau_low", "nine"),
            "plateau alone": lambda p: p["ilfd"].pop("plateau_high"),
            "plateau without the code": lambda p: p["ilfd"].__setitem__("plateau_low", 20),
            "plateau past 31": lambda p: p["ilfd"].__setitem__("plateau_high", 32),
            "search voltage": lambda p: p["search"].__setitem__("vctrl_v", 0.5),
            "search empty": lambda p: p["search"].__setitem__("freq_hz", {}),
            "search band": lambda p: p["search"]["freq_hz"].__setitem__("x", 6e9),
            "search band 16": lambda p: p["search"]["freq_hz"].__setitem__("16", 6e9),
            "search frequency": lambda p: p["search"]["freq_hz"].__setitem__("8", -1.0),
        }
        for what, change in changes.items():
            with self.assertRaises(ModelError, msg=what):
                plant_file.load(self.files.write(modified(self.plant(), change)))

    def test_monitor_from_the_plant_file(self):
        self.assertEqual(
            [getattr(load_setup(self.files.write(self.plant()), 200e6), key) for key in ("monitor_low_v", "monitor_high_v", "rail_v")],
            [0.231, 1.015, 1.2],
        )
        data = self.plant()
        data["vctrl_mon"] = {"low_v": 0.22, "high_v": 0.97, "rail_v": 1.08}
        setup = load_setup(self.files.write(data), 200e6)
        self.assertEqual((setup.monitor_low_v, setup.monitor_high_v, setup.rail_v), (0.22, 0.97, 1.08))
        broken = {
            "missing rail": {"low_v": 0.22, "high_v": 0.97},
            "word": {"low_v": "low", "high_v": 0.97, "rail_v": 1.08},
            "swapped": {"low_v": 0.97, "high_v": 0.22, "rail_v": 1.08},
            "rail inside": {"low_v": 0.22, "high_v": 0.97, "rail_v": 0.9},
            "not an object": [0.22, 0.97, 1.08],
        }
        for what, section in broken.items():
            data["vctrl_mon"] = section
            with self.assertRaises(ModelError, msg=what):
                plant_file.load(self.files.write(data))

    def test_bad_reference(self):
        with self.assertRaises(ModelError):
            load_setup(self.files.write(self.plant()), float("nan"))


class RecordTest(unittest.TestCase):
    RECORD = [(0.0, "preset", 1), (1e-6, "lock", 0), (2e-6, "preset", 0), (4.5e-6, "lock", 1), (6e-6, "lock", 0)]

    def test_close_to_lock(self):
        self.assertAlmostEqual(close_to_lock_s(self.RECORD), 2.5e-6)
        self.assertAlmostEqual(close_to_lock_s(list(reversed(self.RECORD))), 2.5e-6)

    def test_close_to_lock_takes_the_last_close(self):
        record = self.RECORD[:3] + [(3e-6, "preset", 1), (3.5e-6, "preset", 0)] + self.RECORD[3:]
        self.assertAlmostEqual(close_to_lock_s(record), 1e-6)

    def test_no_lock_or_no_close(self):
        self.assertIsNone(close_to_lock_s(self.RECORD[:3]))
        self.assertIsNone(close_to_lock_s([(1e-6, "lock", 1)]))

    def test_garbled_record(self):
        with self.assertRaises(ModelError):
            close_to_lock_s([(float("nan"), "preset", 0), (1e-6, "lock", 1)])

    def test_lock_time(self):
        self.assertAlmostEqual(lock_time_us({"locked": True, "lock_s": 19.5e-6, "cal_fail": 0}), 19.5)
        broken = [
            {"locked": False, "lock_s": None, "cal_fail": 1},
            {"locked": False, "lock_s": None, "cal_fail": 0},
            {"locked": True, "cal_fail": 0},
            {"locked": True, "lock_s": "19.5", "cal_fail": 0},
            {"locked": True, "lock_s": -1e-6, "cal_fail": 0},
            {"locked": True, "lock_s": float("inf"), "cal_fail": 0},
            {"error": "the plant file holds no band search"},
            [],
        ]
        for result in broken:
            with self.assertRaises(ModelError, msg=str(result)):
                lock_time_us(result)


class ColdStartCommandTest(unittest.TestCase):
    def test_missing_rtl_fails(self):
        files = PlantFiles()
        try:
            data = FilesTest.plant(None)
            path = files.write(data)
            result = subprocess.run(
                [sys.executable, "-m", "model", "coldstart", path, "--fref", "200e6", "--work", files.folder.name],
                cwd=ROOT, capture_output=True, text=True, env={"HOKAN_RTL_DIR": files.folder.name, "PATH": "/usr/bin:/bin"},
            )
        finally:
            files.close()
        self.assertEqual(result.returncode, 1)
        self.assertIn("hokan_ctrl.sv is missing", result.stderr)
        self.assertNotIn("coldstart_us", result.stdout)


if __name__ == "__main__":
    unittest.main()
