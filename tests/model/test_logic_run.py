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

    def test_every_test_is_listed(self):
        text = (ROOT / "bench" / "logic" / "cases.py").read_text()
        defined = [line.split("(")[0][len("async def "):] for line in text.splitlines()
                   if line.startswith("async def ") and "@bench_test" in text.split(line)[0].splitlines()[-1]]
        self.assertEqual(sorted(defined), sorted(logic_run.expected_tests()))
        self.assertEqual(len(defined), 12)


if __name__ == "__main__":
    unittest.main()
