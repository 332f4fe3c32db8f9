import importlib.util
import json
import tempfile
import unittest
from pathlib import Path

from model import ModelError
from tests.model.helpers import ROOT

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "bench" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


class ResultsTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "results.jsonl"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, records):
        self.path.write_text("".join(json.dumps(record) + "\n" for record in records))

    def test_cases_and_failures(self):
        self.write([
            {"case": "a", "failures": [], "figures": {"band": 7}},
            {"case": "b", "failures": ["lock asserted"], "figures": {}},
            {"test": "first", "cases": 2, "crash": None},
        ])
        cases, broken = logic_run.results(self.path, ["first"])
        self.assertEqual([(name, problems) for name, problems, _ in cases], [("a", []), ("b", ["lock asserted"])])
        self.assertEqual(broken, [])

    def test_crash_and_silence_count(self):
        self.write([
            {"case": "a", "failures": [], "figures": {}},
            {"test": "first", "cases": 1, "crash": "ValueError: x"},
        ])
        cases, broken = logic_run.results(self.path, ["first", "second"])
        failed = [name for name, problems, _ in cases if problems]
        self.assertEqual(failed, ["first", "second"])
        self.assertEqual(broken, ["first", "second"])

    def test_garbled_or_missing(self):
        self.path.write_text('{"case": "a", "failures": []}\nnot json\n')
        with self.assertRaises(ModelError):
            logic_run.results(self.path, [])
        self.path.write_text('{"other": 1}\n')
        with self.assertRaises(ModelError):
            logic_run.results(self.path, [])
        with self.assertRaises(ModelError):
            logic_run.results(Path(self.folder.name) / "none.jsonl", [])

    def test_listed_misses_counted(self):
        cases = [
            ("passes", [], {"band": 7}),
            ("unlisted_fails", ["lock asserted"], {}),
            ("listed_fails", ["lock asserted in band hold"], {}),
            ("listed_passes", [], {}),
        ]
        listed = {"listed_fails": "lock rule", "listed_passes": "lock rule"}
        lines, failures = logic_run.tally(cases, listed)
        self.assertEqual(failures, 2)
        self.assertIn("case listed_fails: FAIL lock asserted in band hold", lines)
        self.assertIn("listed miss listed_fails: FAIL", lines)
        self.assertTrue(any(line.startswith("listed miss listed_passes: pass") for line in lines))
        self.assertEqual(lines[-3:], ["failures = 2", "listed_misses = 1", "cases = 4"])
        lines, failures = logic_run.tally(cases, {})
        self.assertEqual((failures, lines[-2]), (2, "listed_misses = 0"))
        self.assertFalse(any(line.startswith("listed miss") for line in lines))

    def test_listed_case_the_bench_lacks(self):
        cases = [("passes", [], {})]
        with self.assertRaisesRegex(ModelError, "renamed"):
            logic_run.tally(cases, {"renamed": "lock rule"})
        lines, failures = logic_run.tally(cases, {"renamed": "lock rule"}, complete=False)
        self.assertEqual((failures, lines[-2]), (0, "listed_misses = 0"))

    def test_list_of_misses(self):
        path = Path(self.folder.name) / "misses.txt"
        path.write_text("# kept in\n\nsome-tcltest-case   the pump table is short\n"
                        "r2_1_band_hold_1mhz_short  logic bench: lock rule\ndr5_fb_+0ps logic bench: offset\n")
        self.assertEqual(logic_run.listed_misses(path), {"r2_1_band_hold_1mhz_short": "lock rule", "dr5_fb_+0ps": "offset"})
        garbled = {
            "no reason": "r2_1_band_hold_1mhz_short\n",
            "twice": "a logic bench: one\na logic bench: two\n",
            "odd name": "case: logic bench: one\n",
        }
        for what, text in garbled.items():
            path.write_text(text)
            with self.assertRaises(ModelError, msg=what):
                logic_run.listed_misses(path)
        with self.assertRaises(ModelError):
            logic_run.listed_misses(Path(self.folder.name) / "none.txt")

    def test_project_list(self):
        listed = logic_run.listed_misses(logic_run.MISSES)
        self.assertIn("r2_1_band_hold_1mhz_short", listed)
        self.assertNotIn("r2_1_band_hold_at_rail", listed)
        self.assertNotIn("directed_dr2_2pct_exact_edge", listed)

    def test_every_test_is_listed(self):
        text = (ROOT / "bench" / "logic" / "cases.py").read_text()
        defined = [line.split("(")[0][len("async def "):] for line in text.splitlines()
                   if line.startswith("async def ") and "@bench_test" in text.split(line)[0].splitlines()[-1]]
        self.assertEqual(sorted(defined), sorted(logic_run.expected_tests()))
        self.assertEqual(len(defined), 16)


class SetupTest(unittest.TestCase):
    def test_copy_of_the_corner(self):
        from bench.logic import cases
        from model.cycle import Ilfd, load_setup

        ilfd = Ilfd.from_tank(0.03, 0.01)
        for corner, fref, chosen in (("typ", 203.3e6, None), ("slow", 195e6, ilfd)):
            read = load_setup(cases.CASES / f"logic_plant_{corner}.json", fref, vco_table=cases.CASES / f"logic_vco_{corner}.txt",
                              ilfd=chosen if chosen is not None else cases.plateau_ilfd(corner))
            copied = cases.setup(corner, fref, chosen)
            self.assertEqual((copied.fref_hz, copied.ilfd, copied.corner), (fref, read.ilfd, corner))
            self.assertEqual((copied.monitor_low_v, copied.monitor_high_v, copied.rail_v),
                             (read.monitor_low_v, read.monitor_high_v, read.rail_v))
            self.assertEqual([copied.curves[band].frequency(v) for band in range(16) for v in (0.2, 0.6, 1.1)],
                             [read.curves[band].frequency(v) for band in range(16) for v in (0.2, 0.6, 1.1)])
            self.assertEqual(copied.pump.code, read.pump.code)
        self.assertIsNot(cases.setup("typ", 200e6), cases.setup("typ", 200e6))
        self.assertEqual(cases.setup("typ", 200e6).fref_hz, 200e6)
        with self.assertRaises(ModelError):
            cases.setup("typ", 0.0)


if __name__ == "__main__":
    unittest.main()
