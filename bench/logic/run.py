import argparse
import ast
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "bench" / "logic" / "logic_bench_top.sv"
MISSES = ROOT / "tests" / "misses.txt"
BENCH_MARK = "logic bench:"
sys.path.insert(0, str(ROOT))

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from model import ModelError
from model.coldstart import TIMESCALE, icarus_runner, rtl_sources


def simulate(tests, work, results_path):
    """Build hokan_ctrl under the bench's top in Icarus and run the tests of
    cases.py on it."""
    runner = icarus_runner()
    environment = {
        "HOKAN_LOGIC_RESULTS": str(results_path), "COCOTB_ANSI_OUTPUT": "0", "PYTHONPATH": str(ROOT),
        "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1",
        # pytest's assertion rewriting would recompile numpy and scipy on every import
        "COCOTB_REWRITE_ASSERTION_FILES": "",
    }
    try:
        runner.build(
            sources=rtl_sources() + [TOP], hdl_toplevel="logic_bench_top", build_dir=work / "sim_build",
            timescale=TIMESCALE, log_file=work / "build.log", always=True,
        )
        runner.test(
            test_module="bench.logic.cases", testcase=tests, hdl_toplevel="logic_bench_top",
            build_dir=work / "sim_build", test_dir=work, results_xml="logic.xml",
            extra_env=environment, log_file=work / "logic.log", timescale=TIMESCALE,
        )
    except (RuntimeError, SystemExit, OSError) as error:
        raise ModelError(f"the Icarus run failed ({error or 'no message'}); see {work}") from None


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


def listed_misses(path):
    """The bench's cases on the list of failing cases kept in, by name with their
    reasons: the entries whose reason starts "logic bench:". The list is shared
    with the tcltest files, and a line that is not "name reason" or a name given
    twice fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"the list of misses {path} cannot be read ({error.strerror})") from None
    names, listed = set(), {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split(None, 1)
        if len(words) != 2 or not re.fullmatch(r"[\w.+-]+", words[0]):
            raise ModelError(f"{Path(path).name} line {number} is not \"name reason\": {text}")
        name, reason = words
        if name in names:
            raise ModelError(f"{Path(path).name} line {number} lists {name} a second time")
        names.add(name)
        if reason.startswith(BENCH_MARK):
            listed[name] = reason[len(BENCH_MARK):].strip()
    return listed


def tally(cases, listed, complete=True):
    """The lines to print and the count of failures: a failing case that is not
    listed, and a listed case that passes, which must leave the list. On a run of
    every test, a listed case that the bench does not have fails too."""
    ran = {name for name, _, _ in cases}
    if complete:
        absent = sorted(name for name in listed if name not in ran)
        if absent:
            raise ModelError(f"tests/misses.txt lists {', '.join(absent)} as logic bench cases, which the bench does not run")
    lines, results = [], {}
    failures = misses = 0
    for name, problems, figures in cases:
        if problems:
            lines.append(f"case {name}: FAIL {'; '.join(problems)}")
        else:
            shown = " ".join(f"{key}={value}" for key, value in figures.items())
            lines.append(f"case {name}: pass {shown}".rstrip())
        results[name] = bool(problems)
        if name not in listed:
            failures += bool(problems)
        elif problems:
            misses += 1
        else:
            failures += 1
    for name in listed:
        if name not in results:
            continue
        if results[name]:
            lines.append(f"listed miss {name}: FAIL")
        else:
            lines.append(f"listed miss {name}: pass, so it counts as a failure until it leaves tests/misses.txt")
    lines.append(f"failures = {failures}")
    lines.append(f"listed_misses = {misses}")
    lines.append(f"cases = {len(cases)}")
    return lines, failures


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
        listed = listed_misses(MISSES)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
        simulate(tests, work, path)
        cases, broken = results(path, tests)
        lines, _ = tally(cases, listed, complete=not arguments.test and not broken)
    except ModelError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if broken:
        print(f"logic bench: {', '.join(broken)} crashed or never reported", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
