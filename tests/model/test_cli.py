import csv
import subprocess
import sys
import unittest
from pathlib import Path

from tests.model.helpers import ROOT, PlantFiles, case, figures_of, run_cli


class StepCommandTest(unittest.TestCase):
    def setUp(self):
        self.files = PlantFiles()
        self.out = Path(self.files.folder.name) / "step.csv"

    def tearDown(self):
        self.files.close()

    def read(self):
        with open(self.out, newline="") as handle:
            return list(csv.DictReader(handle))

    def test_writes_every_cycle(self):
        result = subprocess.run(
            [sys.executable, "-m", "model", "step", str(case("model_typical.json")),
             "--start-error", "250e-12", "--cycles", "80", "--out", str(self.out)],
            cwd=ROOT, capture_output=True, text=True,
        )
        self.assertEqual((result.returncode, result.stderr), (0, ""))
        rows = self.read()
        self.assertEqual(list(rows[0]), ["cycle", "error_s"])
        self.assertEqual([int(row["cycle"]) for row in rows], list(range(80)))
        self.assertEqual(float(rows[0]["error_s"]), 250e-12)
        values = figures_of(result.stdout)
        self.assertEqual(sorted(values), ["lock_cycles", "settled_ps"])
        self.assertLess(values["lock_cycles"], 40)
        self.assertLess(abs(values["settled_ps"]), 25)

    def test_unsettled_reads_one_more_than_the_run(self):
        # the dead zone stops the loop short of lock, and the error drifts on
        status, out, err = run_cli(
            "step", case("model_dead_zone.json"), "--start-error", "100e-12", "--cycles", "60",
            "--out", self.out,
        )
        self.assertEqual((status, err), (0, ""))
        self.assertEqual(figures_of(out), {"lock_cycles": 61.0})
        self.assertEqual(len(self.read()), 60)

    def test_early_start(self):
        status, _, err = run_cli(
            "step", case("model_typical.json"), "--start-error", "-250e-12", "--cycles", "40", "--out", self.out
        )
        self.assertEqual((status, err), (0, ""))
        errors = [float(row["error_s"]) for row in self.read()]
        self.assertEqual(errors[0], -250e-12)
        self.assertGreater(errors[5], -200e-12)

    def test_code_option_sets_the_pump(self):
        # code 7 carries about twice the current of code 0, so it corrects more in the first cycles
        errors = {}
        for code in ("0", "7"):
            status, _, _ = run_cli(
                "step", case("model_typical.json"), "--start-error", "100e-12", "--cycles", "40",
                "--band", "9", "--vctrl", "0.6", "--code", code, "--out", self.out,
            )
            self.assertEqual(status, 0)
            errors[code] = [float(row["error_s"]) for row in self.read()]
        weak = 100e-12 - errors["0"][2]
        strong = 100e-12 - errors["7"][2]
        self.assertAlmostEqual(strong / weak, 1.301 / 0.662, delta=0.15)

    def test_bad_arguments(self):
        plant = case("model_typical.json")
        for arguments, words in (
            (["step", plant, "--cycles", "80"], "--start-error"),
            (["step", plant, "--start-error", "nan", "--cycles", "80"], "not finite"),
            (["step", plant, "--start-error", "1e-10", "--cycles", "30"], "too short"),
            (["step", plant, "--start-error", "1e-10", "--cycles", "80", "--band", "16"], "--band 16"),
            (["step", plant, "--start-error", "1e-10", "--cycles", "80", "--code", "8"], "--code 8"),
            (["step", plant, "--start-error", "1e-10", "--cycles", "80", "--vctrl", "1.2"], "--vctrl"),
            (["step", plant, "--start-error", "1e-10", "--cycles", "80", "--fref", "0"], "--fref"),
            (["step", plant, "--start-error", "1e-10", "--cycles", "80", "--fref", "-2e8"], "--fref"),
            (["step", plant, "--start-error", "1e-10", "--cycles", "80", "--fref", "200M"], "--fref"),
            (["figures", plant, "--divider-delay", "-1e-10"], "--divider-delay"),
            (["simulate", plant], "invalid choice"),
            ([], "required"),
        ):
            with self.subTest(arguments):
                status, out, err = run_cli(*arguments)
                self.assertNotEqual(status, 0)
                self.assertEqual(out, "")
                self.assertEqual(len(err.splitlines()), 1, err)
                self.assertIn(words, err)
