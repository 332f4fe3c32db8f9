import unittest

from model import plant as plant_file
from model.figures import LoopPoint, figures, gain_spread, loop_point, sweep_voltages, worst
from tests.model.helpers import PlantFiles, case, figures_of, modified, read_case, run_cli

NAMES = [
    "pm_deg", "pm_band", "pm_vctrl_v", "bandwidth_mhz", "pm_nominal_deg", "gain_spread", "spur_dbc",
    "ilfd_corner_mhz",
]


def point(band, margin, gain=1.0):
    return LoopPoint(band, 0.6, 0, 1.0, gain, margin, 4e6)


def two_bands(steep):
    """Bands 0 and 15 of the typical plant, with the given band's tuning
    doubled about its middle."""
    def change(plant):
        bands = plant["vco"]["bands"]
        plant["vco"]["bands"] = {"0": bands["0"], "15": bands["15"]}
        freq = plant["vco"]["bands"][steep]["freq_hz"]
        middle = (freq[0] + freq[-1]) / 2
        plant["vco"]["bands"][steep]["freq_hz"] = [middle + 2 * (f - middle) for f in freq]
        plant["operating_point"] = {"band": 15, "vctrl_v": 0.6}
    return modified(read_case("model_typical.json"), change)


class WorstPickTest(unittest.TestCase):
    def test_worst_first_and_last(self):
        points = [point(3, 48.0), point(4, 61.0), point(5, 55.0)]
        self.assertEqual(worst(points).band, 3)
        self.assertEqual(worst(points[::-1]).band, 3)
        points = [point(3, 61.0), point(4, 55.0), point(5, 48.0)]
        self.assertEqual(worst(points).band, 5)
        self.assertEqual(worst(points[::-1]).band, 5)

    def test_gain_spread(self):
        points = [point(0, 60.0, 120e6), point(1, 60.0, 300e6), point(2, 60.0, 150e6)]
        self.assertAlmostEqual(gain_spread(points), 2.5, places=12)
        self.assertAlmostEqual(gain_spread(points[::-1]), 2.5, places=12)


class PlantFiguresTest(unittest.TestCase):
    def setUp(self):
        self.files = PlantFiles()

    def tearDown(self):
        self.files.close()

    def test_steep_band_first_and_last(self):
        for steep in ("0", "15"):
            plant = plant_file.load(self.files.write(two_bands(steep)))
            values = dict(figures(plant))
            self.assertEqual(values["pm_band"], steep)
            least = min(
                (loop_point(plant, band, v) for band in plant.bands for v in sweep_voltages()),
                key=lambda p: p.margin_deg,
            )
            self.assertEqual(values["pm_deg"], f"{least.margin_deg:.2f}")
            self.assertEqual(values["pm_vctrl_v"], f"{least.vctrl_v:.2f}")
            # the doubled band carries twice the gain of its own original
            self.assertGreater(float(values["gain_spread"]), 2.0)

    def test_sweep_points(self):
        self.assertEqual(sweep_voltages(), [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])

    def test_typical_prints_every_figure(self):
        status, out, err = run_cli("figures", case("model_typical.json"))
        self.assertEqual((status, err), (0, ""))
        lines = out.splitlines()
        self.assertEqual(lines[0], "corner: typ")
        self.assertEqual([line.split(" = ")[0] for line in lines[1:]], NAMES)
        values = figures_of(out)
        # half-range 102.5 MHz and detuning -7.5 MHz
        self.assertAlmostEqual(values["ilfd_corner_mhz"], 102.23, places=2)
        self.assertAlmostEqual(values["bandwidth_mhz"], 4.0, delta=0.3)
        self.assertGreater(values["pm_nominal_deg"], values["pm_deg"])

    def test_nominal_point(self):
        plant = plant_file.load(case("model_typical.json"))
        nominal = loop_point(plant, plant.operating_band, plant.operating_vctrl_v)
        values = dict(figures(plant))
        self.assertEqual(values["pm_nominal_deg"], f"{nominal.margin_deg:.2f}")
        self.assertEqual(values["bandwidth_mhz"], f"{nominal.unity_gain_hz / 1e6:.3f}")

    def test_straight_plant_has_no_spread(self):
        status, out, _ = run_cli("figures", case("model_linear.json"))
        self.assertEqual(status, 0)
        values = figures_of(out)
        self.assertEqual(values["gain_spread"], 1.0)
        self.assertEqual(values["pm_deg"], values["pm_nominal_deg"])

    def test_divider_delay_costs_margin(self):
        # 0.35 ns at about 4 MHz is half a degree
        _, plain, _ = run_cli("figures", case("model_linear.json"))
        _, delayed, _ = run_cli("figures", case("model_linear.json"), "--divider-delay", "0.35e-9")
        difference = figures_of(plain)["pm_deg"] - figures_of(delayed)["pm_deg"]
        self.assertAlmostEqual(difference, 0.36 * 4.034 * 0.35, delta=0.02)
