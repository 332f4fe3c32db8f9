import argparse
import ast
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from model import ModelError
from model.coldstart import simulate


def expected_tests():
    text = (ROOT / "bench" / "logic" / "cases.py").read_text()
    start = text.index("TESTS = [")
    return ast.literal_eval(text[start + len("TESTS = "):text.index("]", start) + 1])


def results(path, tests):
    """Cases and their failures from the results file, and the tests that crashed
    or never reported, each of which counts as one failure of its own."""
    if not path.exists():
        raise ModelError(f"the bench wrote no {path.name}")
    cases, reported = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise ModelError(f"{path.name} line {number} is not JSON") from None
        if "case" in record:
            cases.append((record["case"], record["failures"], record.get("figures", {})))
        elif "test" in record:
            reported[record["test"]] = record
        else:
            raise ModelError(f"{path.name} line {number} is neither a case nor a test")
    broken = []
    for test in tests:
        if test not in reported:
            broken.append(test)
            cases.append((test, ["the test never reported (the simulation stopped)"], {}))
        elif reported[test]["crash"]:
            broken.append(test)
            cases.append((test, [f"crashed: {reported[test]['crash']}"], {}))
    return cases, broken


def main(argv):
    parser = argparse.ArgumentParser(prog="bench/logic/run.py")
    parser.add_argument("--work", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--test", action="append", help="run only this test (repeatable)")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work).resolve()
    tests = expected_tests()
    if arguments.test:
        unknown = [name for name in arguments.test if name not in tests]
        if unknown:
            print(f"logic bench: no test {', '.join(unknown)}", file=sys.stderr)
            return 2
        tests = arguments.test
    path = work / "logic_results.jsonl"
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
        simulate("bench.logic.cases", tests, {}, work, {"HOKAN_LOGIC_RESULTS": str(path)}, name="logic")
        cases, broken = results(path, tests)
    except ModelError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    failures = 0
    for name, problems, figures in cases:
        if problems:
            failures += 1
            print(f"case {name}: FAIL {'; '.join(problems)}")
        else:
            shown = " ".join(f"{key}={value}" for key, value in figures.items())
            print(f"case {name}: pass {shown}".rstrip())
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    if broken:
        print(f"logic bench: {', '.join(broken)} crashed or never reported", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
