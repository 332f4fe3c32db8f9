import json
import logging
import math
import os
import shutil
from pathlib import Path

from model import ModelError

ROOT = Path(__file__).resolve().parents[1]
LIMIT_S = 40e-6
TIMESCALE = ("1ns", "1ps")


def rtl_sources(folder=None):
    """The controller's files, packages first, since Icarus reads them in order;
    HOKAN_RTL_DIR names another copy of rtl/."""
    folder = Path(folder or os.environ.get("HOKAN_RTL_DIR") or ROOT / "rtl")
    sources = sorted(folder.glob("*.sv"))
    if not any(path.name == "hokan_ctrl.sv" for path in sources):
        raise ModelError(f"{folder / 'hokan_ctrl.sv'} is missing")
    return sorted(sources, key=lambda path: ("pkg" not in path.stem, path.name))


def icarus_runner():
    """cocotb's runner for Icarus, quiet, once the simulator and cocotb are found."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on the path")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise ModelError(f"cocotb cannot be imported ({error})") from None
    logging.getLogger("cocotb").setLevel(logging.WARNING)
    return get_runner("icarus")


def simulate(test_module, testcase, job, work, extra_env=None, name="cosim"):
    """Build hokan_ctrl in Icarus and run cocotb tests against it; the tests read
    their job from the JSON file that HOKAN_COSIM_JOB names."""
    runner = icarus_runner()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    job_path = work / f"{name}.job.json"
    job_path.write_text(json.dumps(job))

    environment = {
        "HOKAN_COSIM_JOB": str(job_path), "COCOTB_ANSI_OUTPUT": "0", "PYTHONPATH": str(ROOT),
        "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1",
        # pytest's assertion rewriting would recompile numpy and scipy on every import,
        # about 8 CPU-seconds a run, and the tests use no bare assert
        "COCOTB_REWRITE_ASSERTION_FILES": "",
    }
    environment.update(extra_env or {})
    try:
        runner.build(
            sources=rtl_sources(), hdl_toplevel="hokan_ctrl", build_dir=work / "sim_build",
            timescale=TIMESCALE, log_file=work / "build.log", always=True,
        )
        runner.test(
            test_module=test_module, testcase=testcase, hdl_toplevel="hokan_ctrl",
            build_dir=work / "sim_build", test_dir=work, results_xml=f"{name}.xml",
            extra_env=environment, log_file=work / f"{name}.log", timescale=TIMESCALE,
        )
    except (RuntimeError, SystemExit, OSError) as error:
        raise ModelError(f"the Icarus run failed ({error or 'no message'}); see {work}") from None


def run(plant, fref_hz, work, vco_table=None, seed=1, limit_s=LIMIT_S):
    name = f"coldstart_{fref_hz / 1e6:.1f}"
    result = Path(work).resolve() / f"{name}.json"
    if result.exists():
        result.unlink()
    job = {
        "plant": str(Path(plant).resolve()), "fref_hz": fref_hz, "seed": seed, "limit_s": limit_s,
        "vco_table": None if vco_table is None else str(Path(vco_table).resolve()),
        "result": str(result),
    }
    simulate("model.cosim", "coldstart", job, work, name=name)
    if not result.exists():
        raise ModelError(f"the Icarus run wrote no {result.name}; see {result.with_suffix('.log')}")
    try:
        return json.loads(result.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{result}: not JSON ({error.msg})") from None


def lock_time_us(result, limit_s=LIMIT_S):
    """Cold-start time from a run's result; a run that did not lock fails."""
    if not isinstance(result, dict):
        raise ModelError("the cold start's result is not an object")
    if "error" in result:
        raise ModelError(f"the cold start failed: {result['error']}")
    for key in ("locked", "lock_s", "cal_fail"):
        if key not in result:
            raise ModelError(f"the cold start's result has no {key}")
    if result["locked"] is not True:
        why = "calibration failed" if result["cal_fail"] else f"no lock within {limit_s * 1e6:g} us"
        raise ModelError(f"the cold start did not lock ({why})")
    value = result["lock_s"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
        raise ModelError(f"the cold start's lock time {value!r} is not a positive number")
    return value * 1e6


def close_to_lock_s(changes):
    """From a controller's output record of (time, name, level): the time from
    the loop's close (preset falling) to the first lock after it, or None when
    lock never rose after a close."""
    closed = None
    for when, name, level in sorted(changes, key=lambda change: change[0]):
        if not isinstance(when, (int, float)) or not math.isfinite(when):
            raise ModelError(f"the output record holds a time {when!r}")
        if level not in (0, 1):
            continue
        if name == "preset":
            closed = when if level == 0 else None
        elif name == "lock" and level == 1 and closed is not None:
            return when - closed
    return None
