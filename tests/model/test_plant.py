import math
import subprocess
import sys
import unittest

from model import ModelError, plant as plant_file
from tests.model import make_cases
from tests.model.helpers import CASES, ROOT, PlantFiles, case, modified, read_case, run_cli


def remove(path):
    def change(plant):
        *parents, last = path
        for key in parents:
            plant = plant[key]
        del plant[last]
    return change


def put(path, value):
    def change(plant):
        *parents, last = path
        for key in parents:
            plant = plant[key]
        plant[last] = value
    return change


def shorten(path):
    def change(plant):
        *parents, last = path
        for key in parents:
            plant = plant[key]
        plant[last] = plant[last][:-1]
    return change


def typical_band(band):
    return read_case("model_typical.json")["vco"]["bands"][str(band)]


VCTRL = typical_band(0)["vctrl_v"]


def set_row(key, row, value):
    def change(plant):
        plant["pump"][key][row] = value(plant["pump"][key][row])
    return change


def band_list(band, key, value):
    return put(["vco", "bands", str(band), key], value)


# (what is wrong, the change, the key that the message must name)
BROKEN = [
    ("missing corner", remove(["corner"]), "corner"),
    ("missing fref", remove(["fref_hz"]), "fref_hz"),
    ("missing filter", remove(["filter"]), "filter"),
    ("missing r1", remove(["filter", "r1_ohm"]), "filter.r1_ohm"),
    ("missing frequencies", remove(["vco", "bands", "9", "freq_hz"]), "vco.bands.9.freq_hz"),
    ("missing charge", remove(["pump", "charge_c"]), "pump.charge_c"),
    ("missing currents", remove(["pump", "current_a"]), "pump.current_a"),
    ("missing icp table", remove(["icp_table"]), "icp_table"),
    ("missing lock edge", remove(["ilfd", "lock_high_hz"]), "ilfd.lock_high_hz"),
    ("missing ripple", remove(["ripple", "fundamental_v"]), "ripple.fundamental_v"),
    ("missing operating point", remove(["operating_point", "vctrl_v"]), "operating_point.vctrl_v"),
    ("text for a number", put(["fref_hz"], "200e6"), "fref_hz"),
    ("true for a number", put(["filter", "c1_f"], True), "filter.c1_f"),
    ("float for an integer", put(["divide"], 32.0), "divide"),
    ("text for a code", put(["pump", "code"], "3"), "pump.code"),
    ("object for a list", put(["pump", "vcp_v"], {"0": 0.3}), "pump.vcp_v"),
    ("infinite resistor", put(["filter", "r1_ohm"], float("inf")), "filter.r1_ohm"),
    ("nan ripple", put(["ripple", "fundamental_v"], float("nan")), "ripple.fundamental_v"),
    ("nan charge", set_row("charge_c", 2, lambda row: [row[0], math.nan] + row[2:]), "pump.charge_c[2][1]"),
    ("short frequency list", shorten(["vco", "bands", "3", "freq_hz"]), "vco.bands.3.freq_hz"),
    ("short charge row", set_row("charge_c", 0, lambda row: row[:3]), "pump.charge_c[0]"),
    ("a charge row too few", shorten(["pump", "charge_c"]), "pump.charge_c"),
    ("a current row too few", shorten(["pump", "current_a"]), "pump.current_a"),
    ("short current row", set_row("current_a", 5, lambda row: row[:2]), "pump.current_a[5]"),
    ("control voltages differ", band_list(4, "vctrl_v", [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]),
     "vco.bands.4.vctrl_v"),
    ("negative capacitance", put(["filter", "c2_f"], -8e-13), "filter.c2_f"),
    ("zero resistance", put(["filter", "r3_ohm"], 0.0), "filter.r3_ohm"),
    ("zero reference", put(["fref_hz"], 0.0), "fref_hz"),
    ("odd divide", put(["divide"], 31), "divide"),
    ("falling control voltages", band_list(0, "vctrl_v", VCTRL[::-1]), "vco.bands.0.vctrl_v"),
    ("falling tuning curve", band_list(2, "freq_hz", typical_band(2)["freq_hz"][::-1]), "vco.bands.2.freq_hz"),
    ("narrow control range", band_list(0, "vctrl_v", [0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05]),
     "vco.bands.0.vctrl_v"),
    ("band key", put(["vco", "bands", "nine"], typical_band(9)), "vco.bands"),
    ("swapped charge sign", set_row("charge_c", 0, lambda row: [-q for q in row]), "pump.charge_c[0]"),
    ("falling phases", put(["pump", "phase_s"], [6e-11, 2e-11, -2e-11, -6e-11]), "pump.phase_s"),
    ("negative current", set_row("current_a", 2, lambda row: [row[0], -1e-3, row[2]]), "pump.current_a[2][1]"),
    ("pump code unmeasured", put(["pump", "code"], 9), "pump.code"),
    ("table code unmeasured", put(["icp_table", "5"], 9), "icp_table.5"),
    ("table misses a band", remove(["icp_table", "12"]), "icp_table"),
    ("lock edges crossed", put(["ilfd", "lock_high_hz"], 6.0e9), "ilfd.lock_high_hz"),
    ("zero ripple", put(["ripple", "fundamental_v"], 0.0), "ripple.fundamental_v"),
    ("operating band unmeasured", put(["operating_point", "band"], 20), "operating_point.band"),
    ("operating vctrl off the curve", put(["operating_point", "vctrl_v"], 1.3), "operating_point.vctrl_v"),
    ("ripple vctrl off the curve", put(["ripple", "vctrl_v"], 0.1), "ripple.vctrl_v"),
]


class BrokenPlantTest(unittest.TestCase):
    def setUp(self):
        self.files = PlantFiles()
        self.typical = read_case("model_typical.json")

    def tearDown(self):
        self.files.close()

    def assert_fails_naming(self, path, key):
        for command in (["figures", path], ["step", path, "--start-error", "250e-12", "--cycles", "40"]):
            status, out, err = run_cli(*command)
            self.assertNotEqual(status, 0)
            self.assertEqual(out, "")
            self.assertEqual(len(err.splitlines()), 1, err)
            self.assertIn(f": {key}: ", err)

    def test_typical_loads(self):
        plant = plant_file.load(case("model_typical.json"))
        self.assertEqual(len(plant.bands), 16)
        self.assertEqual(plant.corner, "typ")

    def test_each_broken_key(self):
        for what, change, key in BROKEN:
            with self.subTest(what):
                path = self.files.write(modified(self.typical, change))
                self.assert_fails_naming(path, key)

    def test_committed_cases(self):
        for name, key in (
            ("model_missing_key.json", "filter.c3_f"),
            ("model_nonfinite.json", "vco.bands.9.freq_hz[3]"),
            ("model_unequal.json", "pump.charge_c[1]"),
            ("model_negative_cap.json", "filter.c2_f"),
        ):
            with self.subTest(name):
                self.assert_fails_naming(str(case(name)), key)

    def test_garbled(self):
        status, out, err = run_cli("figures", case("model_garbled.json"))
        self.assertNotEqual(status, 0)
        self.assertEqual(len(err.splitlines()), 1)
        self.assertIn("not JSON", err)

    def test_not_an_object(self):
        path = self.files.write([1, 2, 3])
        status, _, err = run_cli("figures", path)
        self.assertNotEqual(status, 0)
        self.assertIn("plant: is not a JSON object", err)

    def test_missing_file(self):
        status, _, err = run_cli("figures", CASES / "no_such_plant.json")
        self.assertNotEqual(status, 0)
        self.assertIn("cannot be read", err)

    def test_load_raises(self):
        with self.assertRaisesRegex(ModelError, "filter.c3_f: is missing"):
            plant_file.load(case("model_missing_key.json"))

    def test_exit_status_of_the_command(self):
        result = subprocess.run(
            [sys.executable, "-m", "model", "figures", str(case("model_missing_key.json"))],
            cwd=ROOT, capture_output=True, text=True,
        )
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        expected = f"model: {case('model_missing_key.json')}: filter.c3_f: is missing"
        self.assertEqual(result.stderr.splitlines(), [expected])


class CommittedFilesTest(unittest.TestCase):
    def test_cases_match_their_generator(self):
        for name, text in make_cases.texts().items():
            with self.subTest(name):
                self.assertEqual((CASES / name).read_text(), text)

    def test_icp_table(self):
        lines = (ROOT / "model" / "icp_table.txt").read_text().splitlines()
        comments = [line for line in lines if line.startswith("#")]
        self.assertTrue(any(line.startswith("# generated by python3 -m model table") for line in comments))
        rows = [line.split() for line in lines if line.strip() and not line.startswith("#")]
        self.assertEqual([int(band) for band, _ in rows], list(range(16)))
        self.assertTrue(all(code.isdigit() and 0 <= int(code) <= 7 for _, code in rows))


if __name__ == "__main__":
    unittest.main()
