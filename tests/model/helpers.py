import contextlib
import copy
import io
import json
import tempfile
from pathlib import Path

from model import cli

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"


def case(name):
    return CASES / name


def read_case(name):
    return json.loads(case(name).read_text())


class PlantFiles:
    """Plant files written for one test into a folder of their own."""

    def __init__(self):
        self.folder = tempfile.TemporaryDirectory()

    def write(self, plant, name="plant.json"):
        path = Path(self.folder.name) / name
        path.write_text(json.dumps(plant))
        return str(path)

    def close(self):
        self.folder.cleanup()


def run_cli(*arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = cli.main([str(a) for a in arguments])
    return status, out.getvalue(), err.getvalue()


def figures_of(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def modified(plant, change):
    plant = copy.deepcopy(plant)
    change(plant)
    return plant
