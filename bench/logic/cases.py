import dataclasses
import functools
import json
import math
import os
import random
import traceback
from pathlib import Path

import cocotb

from model import ModelError
from model.coldstart import close_to_lock_s
from model.cosim import (
    AUTO_RECAL, BAND_HOLD, BAND_OVR, CALIBRATE, CTRL, LOCKED, OFFSET_OVR, POWER_DOWN, START, STATUS, WINDOW, Harness,
    finish,
)
from model.cycle import CyclePlant, Ilfd, Scenario, load_setup

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CORNERS = ("typ", "slow", "fast")
SEED = 7

# the trim's plateau printed by the model bench in the run that wrote the plant files
PLATEAUS = {"typ": (9, 27), "slow": (10, 22), "fast": (6, 27)}

CALIBRATION_S = 40e-6
SETTLE_BUDGET_S = 2.7e-6
LOSS_AFTER_SLIP_S = 2e-6
LOSS_AFTER_MONITOR_CYCLES = 10
READ_CAUSE = 5
READ_MONITOR = 6
CAUSES = {"no plateau": 1, "narrow": 2, "end": 3, "band": 4, "no lock": 6}
LOCK_TIMEOUT_CYCLES = 512
FALSE_PAIR_SEEDS = 120
BRACKET_SEEDS = 8

TESTS = [
    "dr1_typ", "dr1_slow", "dr1_fast", "dr2_plateaus", "dr2_hole", "cannot_calibrate", "dr5_edges",
    "dr6_drift", "dr6_short_band", "r2_1_no_lock", "mode_write_aborts", "auto_recal_relocks",
    "v7_1_false_pair", "v7_2_half_window_bracket", "v7_9_auto_recal_write", "v7_10_window_write",
]


class Case:
    def __init__(self, name):
        self.name = name
        self.failures = []
        self.figures = {}

    def check(self, ok, why):
        if not ok:
            self.failures.append(why)
        return ok


def report(test, cases, crash=None):
    lines = [json.dumps({"case": c.name, "failures": c.failures, "figures": c.figures}) for c in cases]
    lines.append(json.dumps({"test": test, "cases": len(cases), "crash": crash}))
    with open(os.environ["HOKAN_LOGIC_RESULTS"], "a") as handle:
        handle.write("\n".join(lines) + "\n")


def bench_test(function):
    """A cocotb test whose cases are reported one by one; an exception is
    reported as a crash of the test, which the runner counts as a failure."""

    async def wrapper(dut):
        cases = []
        try:
            await function(dut, cases)
            await finish(dut)
        except Exception as error:
            crash = f"{type(error).__name__}: {error} ({traceback.format_exc(limit=3)})"
            if cases:
                cases[-1].failures.append(f"crashed: {type(error).__name__}: {error}")
            report(function.__name__, cases, crash)
            return
        report(function.__name__, cases)

    wrapper.__name__ = function.__name__
    wrapper.__qualname__ = function.__name__
    return cocotb.test()(wrapper)


# plants

def plateau_ilfd(corner):
    plant = json.loads((CASES / f"logic_plant_{corner}.json").read_text())["ilfd"]
    low, high = PLATEAUS[corner]
    return Ilfd.from_plateau(plant["lock_low_hz"], plant["lock_high_hz"], low, high)


@functools.cache
def corner_setup(corner):
    return load_setup(
        CASES / f"logic_plant_{corner}.json", 200e6, vco_table=CASES / f"logic_vco_{corner}.txt",
        ilfd=plateau_ilfd(corner),
    )


def setup(corner, fref_hz, ilfd=None):
    """The corner's plant at fref_hz. The plant files are read once a corner, which
    took about 0.2 CPU-seconds a case, and every case gets its own copy."""
    if not (math.isfinite(fref_hz) and fref_hz > 0.0):
        raise ModelError(f"reference {fref_hz!r} Hz must be a positive number")
    base = corner_setup(corner)
    return dataclasses.replace(base, fref_hz=fref_hz, ilfd=ilfd if ilfd is not None else base.ilfd)


def fref_for(corner, band, vctrl):
    """A reference at which band locks at vctrl."""
    return setup(corner, 200e6).curves[band].frequency(vctrl) / 32


def locked_codes(ilfd):
    return [code for code in range(32) if ilfd.locks(code)]


async def started(dut, plant):
    harness = Harness(dut, plant)
    await harness.start()
    return harness


def cycles(plant, seconds):
    return int(seconds * plant.setup.fref_hz / 2) + 1


async def calibrate(harness, limit_s=CALIBRATION_S, mode=CALIBRATE):
    await harness.write(CTRL, mode)
    return await harness.cycles(
        cycles(harness.plant, limit_s), until=lambda h: h.outputs["lock"] or h.outputs["cal_fail"],
    )


async def overrides(harness, band, offset):
    await harness.write(BAND_OVR, 0x80 | band)
    await harness.write(OFFSET_OVR, 0x80 | offset)


async def status(harness):
    value = await harness.read(STATUS)
    return {"step": value & 7, "lock": value >> 3 & 1, "cal_fail": value >> 4 & 1,
            "loss": value >> 5 & 1, "slip": value >> 6 & 1, "monitor": value >> 7 & 1}


async def held(harness, case, count):
    """Codes, preset and lock over count logic cycles after a failed calibration."""
    before = dict(harness.outputs)
    for _ in range(count):
        await harness.cycles(1)
        now = harness.outputs
        if (now["band"], now["offset"]) != (before["band"], before["offset"]):
            return case.check(False, f"codes moved from band {before['band']} offset {before['offset']} "
                                     f"to {now['band']} {now['offset']} after cal_fail")
        if not now["preset"] or now["lock"] or not now["cal_fail"]:
            return case.check(False, f"after cal_fail preset {now['preset']}, lock {now['lock']}, "
                                     f"cal_fail {now['cal_fail']}")
    return True


def lock_seen(harness, after=0.0):
    return harness.first_change("lock", 1, after) is not None


async def timed_out(harness, case):
    """A calibration that never locks must end on the step 5 time-out."""
    outputs = harness.outputs
    if case.check(outputs["cal_fail"] == 1, f"no cal_fail after the calibration (lock {outputs['lock']})"):
        cause = await harness.read_data(READ_CAUSE)
        case.figures["cause"] = cause
        case.check(cause == CAUSES["no lock"], f"fail cause {cause}, not {CAUSES['no lock']}")
        case.check(outputs["preset"] == 1, "preset released after the time-out")
        failed = harness.first_change("cal_fail", 1)
        closes = [when for when, name, level in harness.changes if name == "preset" and level == 0
                  and failed is not None and when < failed]
        closed = closes[-1] if closes else None
        if case.check(closed is not None, "no close before the time-out"):
            took = round((failed - closed) * harness.plant.setup.fref_hz / 2)
            case.figures["timeout_cycles"] = took
            case.check(abs(took - LOCK_TIMEOUT_CYCLES) <= 2, f"cal_fail {took} cycles after the close, not {LOCK_TIMEOUT_CYCLES}")


# DR1: band search against every corner's tuning curves

async def band_search_sweep(dut, cases, corner):
    ilfd = plateau_ilfd(corner)
    for index in range(21):
        fref = 195e6 + 0.5e6 * index
        case = Case(f"dr1_{corner}_{fref / 1e6:.1f}")
        cases.append(case)
        plant = CyclePlant(setup(corner, fref, ilfd), seed=SEED * 1000 + index)
        harness = await started(dut, plant)
        await calibrate(harness)
        if case.check(harness.outputs["lock"] == 1, f"no lock (cal_fail {harness.outputs['cal_fail']}, "
                                                    f"band {harness.outputs['band']})"):
            settle = round(close_to_lock_s(harness.changes) * fref / 2)
            await harness.cycles(64)
            vctrl = plant.vctrl
            case.figures = {"band": harness.outputs["band"], "vctrl_v": round(vctrl, 4), "lock_cycles": settle}
            case.check(settle < LOCK_TIMEOUT_CYCLES // 2, f"lock {settle} cycles after the close, not well inside the time-out")
            case.check(0.3 <= vctrl <= 0.9, f"vctrl {vctrl:.3f} V outside 0.3 to 0.9 V in band {harness.outputs['band']}")


@bench_test
async def dr1_typ(dut, cases):
    await band_search_sweep(dut, cases, "typ")


@bench_test
async def dr1_slow(dut, cases):
    await band_search_sweep(dut, cases, "slow")


@bench_test
async def dr1_fast(dut, cases):
    await band_search_sweep(dut, cases, "fast")


# DR2: offset trim on plateaus of (lock range, tank offset)

async def trimmed(dut, case, ilfd, seed):
    plant = CyclePlant(setup("typ", 200e6, ilfd), seed=seed)
    harness = await started(dut, plant)
    await calibrate(harness)
    return harness


@bench_test
async def dr2_plateaus(dut, cases):
    for index, (lock_range, tank) in enumerate([(0.035, 0.0), (0.025, 0.0125), (0.02, -0.0175), (0.03, 0.04), (0.03, -0.04)]):
        case = Case(f"dr2_{lock_range * 100:g}pct_{tank * 100:+g}pct")
        cases.append(case)
        ilfd = Ilfd.from_tank(lock_range, tank)
        codes = locked_codes(ilfd)
        harness = await trimmed(dut, case, ilfd, SEED + index)
        offset = harness.outputs["offset"]
        case.figures = {"plateau": [codes[0], codes[-1]], "offset": offset}
        if case.check(not harness.outputs["cal_fail"], f"calibration failed on plateau {codes[0]} to {codes[-1]}"):
            case.check(codes[0] + 3 <= offset <= codes[-1] - 3,
                       f"offset {offset} is not 3 codes inside plateau {codes[0]} to {codes[-1]}")
            case.check(harness.outputs["lock"] == 1, "no lock after the trim")

    case = Case("dr2_1pct_0pct_fails")
    cases.append(case)
    harness = await trimmed(dut, case, Ilfd.from_tank(0.01, 0.0), SEED + 9)
    if case.check(harness.outputs["cal_fail"] == 1, f"calibration did not fail (offset {harness.outputs['offset']})"):
        cause = await harness.read_data(READ_CAUSE)
        case.figures = {"cause": cause}
        case.check(cause in (CAUSES["no plateau"], CAUSES["narrow"]), f"fail cause {cause}, neither no plateau nor a narrow one")
        await held(harness, case, 200)


@bench_test
async def dr2_hole(dut, cases):
    case = Case("r3_2_hole_at_centre")
    cases.append(case)
    ilfd = Ilfd.from_tank(0.035, 0.0, holes=(16,))
    codes = [code for code in range(32) if Ilfd.from_tank(0.035, 0.0).locks(code)]
    harness = await trimmed(dut, case, ilfd, SEED + 11)
    offset = harness.outputs["offset"]
    case.figures = {"offset": offset, "cal_fail": harness.outputs["cal_fail"]}
    if not harness.outputs["cal_fail"]:
        case.check(ilfd.locks(offset), f"calibration ended on offset {offset}, which does not lock, without the flag")
        case.check(codes[0] + 3 <= offset <= codes[-1] - 3,
                   f"offset {offset} is not 3 codes inside plateau {codes[0]} to {codes[-1]}")


# calibrations that cannot succeed

@bench_test
async def cannot_calibrate(dut, cases):
    plans = [
        ("no_plateau", Ilfd.from_tank(0.03, 0.20), 200e6, "no plateau"),
        ("plateau_at_end", Ilfd.from_tank(0.03, 0.07), 200e6, "end"),
        ("band_below_range", None, 185e6, "band"),
        ("band_above_range", None, 222e6, "band"),
    ]
    for index, (name, ilfd, fref, cause) in enumerate(plans):
        case = Case(f"cannot_{name}")
        cases.append(case)
        plant = CyclePlant(setup("typ", fref, ilfd), seed=SEED + 20 + index)
        harness = await started(dut, plant)
        await calibrate(harness)
        outputs = harness.outputs
        case.figures = {"band": outputs["band"], "offset": outputs["offset"]}
        if case.check(outputs["cal_fail"] == 1, f"no cal_fail (lock {outputs['lock']})"):
            read = await harness.read_data(READ_CAUSE)
            case.check(read == CAUSES[cause], f"fail cause {read}, not {CAUSES[cause]}")
            case.check(outputs["preset"] == 1, "preset released after the failure")
            await held(harness, case, 200)
        case.check(not lock_seen(harness), "lock asserted")


# DR5: fb edges off the reference, with jitter

@bench_test
async def dr5_edges(dut, cases):
    for index, offset in enumerate((-50e-12, 0.0, 50e-12)):
        case = Case(f"dr5_fb_{offset * 1e12:+.0f}ps")
        cases.append(case)
        base = setup("typ", 200e6)
        zero, _ = base.pump.zero_crossing(base.vref_v, 1)
        plant = CyclePlant(base, Scenario(detector_offset_s=offset - zero, jitter_s=2e-12), seed=SEED + 30 + index)
        harness = await started(dut, plant)
        await calibrate(harness)
        if not case.check(harness.outputs["lock"] == 1, f"no lock (cal_fail {harness.outputs['cal_fail']})"):
            continue
        settle = close_to_lock_s(harness.changes)
        case.figures["lock_us"] = round(settle * 1e6, 3)
        case.check(settle <= SETTLE_BUDGET_S, f"lock {settle * 1e6:.2f} us after the close, over 2.7 us")
        edges = len(plant.errors)
        slips = len(plant.slips)
        locked_at = harness.now
        await harness.cycles(1000)
        errors = [error for _, error in plant.errors[edges:]]
        mean = sum(errors) / len(errors)
        case.figures["fb_mean_ps"] = round(mean * 1e12, 1)
        case.check(abs(mean - offset) < 10e-12, f"fb sits {mean * 1e12:.1f} ps from ref, not {offset * 1e12:.0f} ps")
        case.check(harness.first_change("lock", 0, locked_at) is None, "lock fell")
        case.check(len(plant.slips) == slips, "the plant slipped")
        flags = await status(harness)
        case.check(not flags["loss"] and not flags["slip"], f"status shows loss {flags['loss']}, slip {flags['slip']}")


# DR6 and R3-4: drift beyond the reach with vctrl railed

async def drifted(dut, case, direction, mode, seed):
    band = 8
    vctrl, clamp = (0.8, {"clamp_high_v": 0.9}) if direction < 0 else (0.4, {"clamp_low_v": 0.3})
    fref = fref_for("typ", band, vctrl)
    scenario = Scenario(**clamp)
    ilfd = plateau_ilfd("typ")
    plant = CyclePlant(setup("typ", fref, ilfd), scenario, seed=seed)
    harness = await started(dut, plant)
    await overrides(harness, band, int(round(ilfd.centre_code)))
    auto = AUTO_RECAL if mode == LOCKED else 0
    await calibrate(harness, mode=CALIBRATE | auto)
    if not case.check(harness.outputs["lock"] == 1, "no lock before the drift"):
        return None, None
    if mode == BAND_HOLD:
        await harness.write(CTRL, BAND_HOLD)
        locked = await harness.cycles(cycles(plant, 10e-6), until=lambda h: h.outputs["lock"])
        if not case.check(locked, "no lock in band hold before the drift"):
            return None, None
    start = harness.now
    scenario.drift_hz = direction * 60e6
    scenario.drift_start_s = start
    scenario.drift_duration_s = 20e-6
    # the controller may see the phase error run or the count before the plant slips
    ended = await harness.cycles(cycles(plant, 24e-6), until=lambda h: bool(h.plant.slips) or not h.outputs["lock"])
    if not case.check(ended, "neither a slip nor a loss of lock within 24 us"):
        return None, None
    if plant.slips:
        slip = plant.slips[0]
        case.figures["slip_us"] = round((slip - start) * 1e6, 3)
        await harness.cycles(cycles(plant, LOSS_AFTER_SLIP_S) + 2, until=lambda h: not h.outputs["lock"])
        loss = harness.first_change("lock", 0, start)
        if case.check(loss is not None and loss <= slip + LOSS_AFTER_SLIP_S, "no loss of lock within 2 us of the first slip"):
            case.figures["loss_after_slip_us"] = round((loss - slip) * 1e6, 3)
    else:
        loss = harness.first_change("lock", 0, start)
        error = plant.errors[-1][1] if plant.errors else 0.0
        case.figures["loss_before_slip_us"] = round((loss - start) * 1e6, 3)
        case.check(abs(error) > plant.setup.lock_det_s, f"loss of lock with the phase error at {error * 1e12:.0f} ps, inside lock_det's threshold")
    await harness.cycles(4)
    return harness, start


@bench_test
async def dr6_drift(dut, cases):
    for index, (direction, label) in enumerate(((-1, "slow_0v9"), (1, "fast_0v3"))):
        case = Case(f"dr6_{label}_locked_auto_recal")
        cases.append(case)
        harness, start = await drifted(dut, case, direction, LOCKED, SEED + 40 + index)
        if harness is not None:
            case.check(harness.first_change("preset", 1, start) is not None, "no calibration started after the loss")
            ended = await harness.cycles(cycles(harness.plant, CALIBRATION_S),
                                         until=lambda h: h.outputs["lock"] or h.outputs["cal_fail"])
            starts = sum(1 for when, name, level in harness.changes if name == "preset" and level == 1 and when > start)
            case.figures["preset_rises"] = starts
            case.check(ended, "the calibration after the loss neither locked nor failed")
            if ended and harness.outputs["cal_fail"]:
                await timed_out(harness, case)
            elif ended:
                case.figures["recalibration_band"] = harness.outputs["band"]

        case = Case(f"dr6_{label}_band_hold")
        cases.append(case)
        harness, start = await drifted(dut, case, direction, BAND_HOLD, SEED + 42 + index)
        if harness is not None:
            flags = await status(harness)
            case.check(flags["loss"] == 1, "status shows no loss of lock")
            moved = [name for name in ("band", "offset", "preset") if harness.first_change(name, None, start) is not None]
            case.check(not moved, f"{', '.join(moved)} changed in band hold")


@bench_test
async def dr6_short_band(dut, cases):
    case = Case("dr6_band_20mhz_short")
    cases.append(case)
    # band b reads 20 MHz under the target at vref and cannot rise above that, and band
    # b + 1 sits over 4 counts of the search's window above it, so the search keeps b
    base = setup("typ", 200e6)
    at_vref = {band: base.curves[band].frequency(base.vref_v) for band in range(16)}
    band = next(b for b in range(4, 15) if at_vref[b + 1] - at_vref[b] > 60e6)
    target = at_vref[band] + 5e6
    plant = CyclePlant(setup("typ", target / 32), Scenario(ceilings={band: target - 20e6}), seed=SEED + 50)
    harness = await started(dut, plant)
    await calibrate(harness)
    case.figures = {"band": harness.outputs["band"], "short_band": band}
    await timed_out(harness, case)
    await harness.cycles(cycles(plant, 5e-6))
    case.check(not lock_seen(harness), f"lock asserted in band {harness.outputs['band']}")


# R2-1: no lock where the loop cannot hold

@bench_test
async def r2_1_no_lock(dut, cases):
    base = setup("typ", 200e6)
    ilfd = plateau_ilfd("typ")
    band = 8
    at_vref = base.curves[band].frequency(base.vref_v)
    plans = [
        ("dead_pump", (at_vref + 20e6) / 32, Scenario(dead_pump=True)),
        ("vctrl_at_rail", at_vref / 32, Scenario(clamp_low_v=0.0, clamp_high_v=0.0)),
    ]
    for index, (name, fref, scenario) in enumerate(plans):
        case = Case(f"r2_1_{name}")
        cases.append(case)
        plant = CyclePlant(setup("typ", fref, ilfd), scenario, seed=SEED + 60 + index)
        harness = await started(dut, plant)
        await overrides(harness, band, int(round(ilfd.centre_code)))
        await calibrate(harness, limit_s=15e-6)
        await timed_out(harness, case)
        await harness.cycles(cycles(plant, 5e-6))
        case.check(not lock_seen(harness), "lock asserted")

    # band hold closes on the codes that a calibration stored, and then meets a band
    # whose reach ends 1 MHz short of the target
    case = Case("r2_1_band_hold_1mhz_short")
    cases.append(case)
    scenario = Scenario()
    plant = CyclePlant(setup("typ", (at_vref + 20e6) / 32, ilfd), scenario, seed=SEED + 62)
    harness = await started(dut, plant)
    await overrides(harness, band, int(round(ilfd.centre_code)))
    await calibrate(harness)
    if case.check(harness.outputs["lock"] == 1, "no lock before band hold"):
        scenario.ceilings = {band: at_vref + 19e6}
        await harness.write(CTRL, BAND_HOLD)
        held_from = harness.now
        await harness.cycles(cycles(plant, 20e-6))
        rise = harness.first_change("lock", 1, held_from)
        if not case.check(rise is None, "lock asserted in band hold"):
            fall = harness.first_change("lock", 0, rise)
            high = (fall if fall is not None else harness.now) - rise
            case.failures[-1] += f" {(rise - held_from) * 1e6:.2f} us after the mode write, for {high * 1e6:.2f} us"
        case.check(harness.outputs["band"] == band, f"band hold moved the band to {harness.outputs['band']}")

    # the same after band 8's tank moved down: its curve, continued smoothly past 0.9 V,
    # ends at the pump's rail 1 MHz short of the target, so vctrl rests on the rail
    case = Case("r2_1_band_hold_at_rail")
    cases.append(case)
    scenario = Scenario()
    fref = (at_vref + 20e6) / 32
    plant = CyclePlant(setup("typ", fref, ilfd), scenario, seed=SEED + 63)
    harness = await started(dut, plant)
    await overrides(harness, band, int(round(ilfd.centre_code)))
    await calibrate(harness)
    if case.check(harness.outputs["lock"] == 1, "no lock before band hold"):
        rail = plant.setup.rail_v
        target = 32 * fref
        scenario.clamp_high_v = rail
        scenario.shifts = {band: target - 1e6 - plant.curves[band].frequency(rail)}
        await harness.write(CTRL, BAND_HOLD)
        held_from = harness.now
        await harness.cycles(cycles(plant, 20e-6))
        short = target - plant.vco_frequency(plant.vctrl, plant.time)
        case.figures = {"vctrl_v": round(plant.held(plant.vctrl), 3), "short_mhz": round(short / 1e6, 3)}
        rise = harness.first_change("lock", 1, held_from)
        if rise is not None:
            case.check(False, f"lock asserted in band hold {(rise - held_from) * 1e6:.2f} us after the mode write")
        case.check(abs(short - 1e6) < 1e3, f"the VCO ends {short / 1e6:.3f} MHz short, not 1 MHz at the rail")
        case.check(harness.outputs["band"] == band, f"band hold moved the band to {harness.outputs['band']}")
        flags = await status(harness)
        monitor = await harness.read_data(READ_MONITOR)
        case.check(flags["monitor"] == 1 and monitor == 2,
                   f"status bit 7 reads {flags['monitor']} and READ_DATA 6 reads {monitor} with vctrl at the rail")

    # locked in band hold at 0.8 V, then a VCO drift carries vctrl past vc_high to the rail,
    # where the VCO ends 1 MHz short; lock must fall on the monitor, before lock_det sees it
    case = Case("r2_1_band_hold_drift_to_rail")
    cases.append(case)
    scenario = Scenario()
    fref = fref_for("typ", band, 0.8)
    plant = CyclePlant(setup("typ", fref, ilfd), scenario, seed=SEED + 64)
    harness = await started(dut, plant)
    await overrides(harness, band, int(round(ilfd.centre_code)))
    await calibrate(harness)
    await harness.write(CTRL, BAND_HOLD)
    locked = await harness.cycles(cycles(plant, 10e-6), until=lambda h: h.outputs["lock"])
    if case.check(locked, "no lock in band hold before the drift"):
        rail = plant.setup.rail_v
        scenario.clamp_high_v = rail
        scenario.drift_hz = 32 * fref - 1e6 - plant.curves[band].frequency(rail)
        scenario.drift_start_s = harness.now
        scenario.drift_duration_s = 10e-6
        start = harness.now
        flagged = await harness.cycles(cycles(plant, 12e-6), until=lambda h: h.driven[0] == 1)
        if case.check(flagged, "vctrl_mon never raised vc_high"):
            raised = harness.now
            error = plant.errors[-1][1]
            fell = await harness.cycles(LOSS_AFTER_MONITOR_CYCLES, until=lambda h: not h.outputs["lock"])
            case.figures["vc_high_us"] = round((raised - start) * 1e6, 3)
            case.figures["error_ps"] = round(error * 1e12)
            if case.check(fell, f"lock still high {LOSS_AFTER_MONITOR_CYCLES} logic cycles after vc_high"):
                case.figures["loss_cycles"] = round((harness.now - raised) * fref / 2)
                case.check(abs(error) < plant.setup.lock_det_s,
                           f"the phase error was {error * 1e12:.0f} ps at vc_high, so lock_det could have caught it")
            lost = harness.now
            await harness.cycles(cycles(plant, 10e-6))
            short = 32 * fref - plant.vco_frequency(plant.vctrl, plant.time)
            case.figures["short_mhz"] = round(short / 1e6, 3)
            case.check(abs(short - 1e6) < 1e3, f"the VCO ends {short / 1e6:.3f} MHz short, not 1 MHz at the rail")
            rise = harness.first_change("lock", 1, lost)
            if rise is not None:
                case.check(False, f"lock rose again {(rise - raised) * 1e6:.2f} us after vc_high")
            flags = await status(harness)
            case.check(flags["loss"] == 1, "status shows no loss of lock")
            moved = [name for name in ("band", "offset", "preset") if harness.first_change(name, None, start) is not None]
            case.check(not moved, f"{', '.join(moved)} changed in band hold")


# mode writes and auto_recal

@bench_test
async def mode_write_aborts(dut, cases):
    plant = CyclePlant(setup("typ", 200e6), seed=SEED + 70)
    harness = await started(dut, plant)
    await calibrate(harness)
    stored = (harness.outputs["band"], harness.outputs["offset"])
    for new_mode, label in ((LOCKED, "locked"), (POWER_DOWN, "power_down")):
        case = Case(f"mode_write_during_calibration_{label}")
        cases.append(case)
        # the requested mode is already 1, so only start makes this a mode write
        await harness.write(CTRL, CALIBRATE | START)
        await harness.cycles(300)
        flags = await status(harness)
        case.check(flags["step"] == 2, f"calibration is in step {flags['step']}, not the trim, when the mode is written")
        await harness.write(CTRL, new_mode)
        written = harness.now
        await harness.cycles(3)
        outputs = harness.outputs
        case.check(outputs["preset"] == 1 and outputs["div_rst"] == 1,
                   f"preset {outputs['preset']} and div_rst {outputs['div_rst']} after the abort")
        mode = await harness.read(CTRL) & 3
        case.check(mode == new_mode, f"mode reads {mode}, not {new_mode}")
        if new_mode == LOCKED:
            locked = await harness.cycles(cycles(plant, 10e-6), until=lambda h: h.outputs["lock"])
            case.check(locked, "no lock on the stored codes")
            codes = (harness.outputs["band"], harness.outputs["offset"])
            case.check(codes == stored, f"codes {codes} after the abort, not the stored {stored}")
        else:
            case.check(outputs["pd_n"] == 0, "pd_n stays high in power-down")
        case.figures = {"written_us": round(written * 1e6, 3)}


@bench_test
async def auto_recal_relocks(dut, cases):
    case = Case("auto_recal_after_loss")
    cases.append(case)
    scenario = Scenario(clamp_high_v=0.9)
    plant = CyclePlant(setup("typ", 200e6), scenario, seed=SEED + 80)
    harness = await started(dut, plant)
    await calibrate(harness, mode=CALIBRATE | AUTO_RECAL)
    if not case.check(harness.outputs["lock"] == 1, "no first lock"):
        return
    first = harness.outputs["band"]
    start = harness.now
    scenario.drift_hz = -120e6
    scenario.drift_start_s = start
    scenario.drift_duration_s = 1e-6
    lost = await harness.cycles(cycles(plant, 5e-6), until=lambda h: not h.outputs["lock"])
    if not case.check(lost, "no loss of lock after a 120 MHz fall"):
        return
    relocked = await harness.cycles(cycles(plant, CALIBRATION_S), until=lambda h: h.outputs["lock"] or h.outputs["cal_fail"])
    case.check(harness.first_change("preset", 1, start) is not None, "no calibration started")
    if case.check(relocked and harness.outputs["lock"] == 1, f"no lock after the new calibration (cal_fail {harness.outputs['cal_fail']})"):
        await harness.cycles(64)
        case.figures = {"band_before": first, "band_after": harness.outputs["band"], "vctrl_v": round(plant.vctrl, 4)}
        case.check(harness.outputs["band"] > first, f"band {harness.outputs['band']} is not above {first}")
        case.check(0.3 <= plant.vctrl <= 0.9, f"vctrl {plant.vctrl:.3f} V outside 0.3 to 0.9 V")


# V7-1: two unlocked codes that read one count apart against a plateau of two visited codes

def window_reader(harness):
    done = harness.ctrl.window.done._handle
    count = harness.ctrl.window.count._handle
    return lambda: int(count.get_signal_val_binstr(), 2) if done.get_signal_val_binstr() == "1" else None


@bench_test
async def v7_1_false_pair(dut, cases):
    case = Case("v7_1_false_pair_2p25pct_code_15")
    cases.append(case)
    # Codes 11 to 19 lock, and at a locked count of 128 code 0 counts 118.4 and code 4
    # 120.96. The plant's windows are not independent draws, since one seed's phases fix
    # every reading, so each seed also moves band 8 by up to half a count either way.
    ilfd = Ilfd(0.0225, 15.0, 0.005)
    fref = fref_for("typ", 8, setup("typ", 200e6).vref_v)
    count_hz = 32 * fref / 128
    codes = locked_codes(ilfd)
    pairs = failed = full = 0
    for index in range(FALSE_PAIR_SEEDS):
        shift = (random.Random(SEED * 100 + index).random() - 0.5) * count_hz
        plant = CyclePlant(setup("typ", fref, ilfd), Scenario(shifts={8: shift}), seed=SEED * 100 + index)
        harness = await started(dut, plant)
        reader = window_reader(harness)
        counts = []

        def coarse(h):
            value = reader()
            if value is not None:
                counts.append(value)
            return len(counts) == 8

        await harness.write(CTRL, CALIBRATE)
        await harness.cycles(800, until=coarse)
        if not case.check(len(counts) == 8, f"seed {index}: the trim counted {len(counts)} windows in 800 cycles"):
            break
        # two neighbouring visited codes, neither of them locked, read within one count
        pair = any(abs(counts[i + 1] - counts[i]) <= 1 and 4 * i not in codes and 4 * i + 4 not in codes
                   for i in range(7))
        pairs += pair
        # every seed with the false pair, and the first few without it, run to the end
        if not pair and full >= 4:
            continue
        full += 1
        await harness.cycles(cycles(plant, CALIBRATION_S), until=lambda h: h.outputs["lock"] or h.outputs["cal_fail"])
        offset = harness.outputs["offset"]
        if not (harness.outputs["lock"] and codes[0] + 3 <= offset <= codes[-1] - 3):
            failed += 1
            cause = await harness.read_data(READ_CAUSE) if harness.outputs["cal_fail"] else 0
            case.check(False, f"seed {index} (coarse counts {counts}): lock {harness.outputs['lock']}, "
                              f"offset {offset}, cause {cause}")
    case.figures = {"seeds": FALSE_PAIR_SEEDS, "false_pairs": pairs, "run_through": full, "failed": failed}
    case.check(pairs > 0, "no seed read two unlocked codes one count apart, so the case shows nothing")


# V7-2: band 8 kept on a half window, band 9 rejected, 44 and 14 MHz from target

@bench_test
async def v7_2_half_window_bracket(dut, cases):
    base = setup("typ", 200e6)
    target = 32 * 200e6
    vref = base.vref_v
    shifts = {8: target - 44e6 - base.curves[8].frequency(vref), 9: target + 14e6 - base.curves[9].frequency(vref)}
    ilfd = plateau_ilfd("typ")
    for index in range(BRACKET_SEEDS):
        case = Case(f"v7_2_band_8_44mhz_low_band_9_14mhz_high_seed_{index}")
        cases.append(case)
        plant = CyclePlant(base, Scenario(shifts=dict(shifts)), seed=SEED + 90 + index)
        harness = await started(dut, plant)
        # the trim plays no part here
        await harness.write(OFFSET_OVR, 0x80 | int(round(ilfd.centre_code)))
        await calibrate(harness)
        band = harness.outputs["band"]
        case.figures = {"band": band}
        if case.check(harness.outputs["lock"] == 1, f"no lock (cal_fail {harness.outputs['cal_fail']}, band {band})"):
            await harness.cycles(64)
            case.figures["vctrl_v"] = round(plant.vctrl, 4)
            case.check(band == 9, f"band {band} chosen, 44 MHz from target, not band 9 at 14 MHz")


# V7-9: a read-modify-write of CTRL during a recovery, and auto_recal set after a calibration

@bench_test
async def v7_9_auto_recal_write(dut, cases):
    case = Case("v7_9_clear_auto_recal_in_recovery")
    cases.append(case)
    scenario = Scenario(clamp_high_v=0.9)
    plant = CyclePlant(setup("typ", 200e6), scenario, seed=SEED + 100)
    harness = await started(dut, plant)
    await calibrate(harness)
    await harness.write(CTRL, LOCKED | AUTO_RECAL)
    locked = await harness.cycles(cycles(plant, 10e-6), until=lambda h: h.outputs["lock"])
    if case.check(locked, "no lock in mode 2"):
        start = harness.now
        scenario.drift_hz = -120e6
        scenario.drift_start_s = start
        scenario.drift_duration_s = 1e-6
        restarted = await harness.cycles(cycles(plant, 5e-6), until=lambda h: h.outputs["preset"])
        if case.check(restarted, "no calibration after the loss"):
            value = await harness.read(CTRL)
            case.figures["ctrl_read"] = f"0x{value:02x}"
            case.check(value == LOCKED | AUTO_RECAL, f"CTRL reads 0x{value:02x} in the recovery, not the requested 0x0a")
            await harness.write(CTRL, value & ~AUTO_RECAL)
            written = harness.now
            relocked = await harness.cycles(cycles(plant, CALIBRATION_S),
                                            until=lambda h: h.outputs["lock"] or h.outputs["cal_fail"])
            flags = await status(harness)
            case.figures["band"] = harness.outputs["band"]
            case.check(relocked and harness.outputs["lock"] == 1, f"no lock after the write (cal_fail {harness.outputs['cal_fail']})")
            case.check(flags["loss"] == 1, "the loss-of-lock flag was cleared by the write")
            # an abort into mode 2 would close on the stored codes without a trim
            case.check(harness.first_change("offset", 0, written) is not None, "no trim after the write, so it aborted the recovery")

    case = Case("v7_9_set_auto_recal_after_calibration")
    cases.append(case)
    plant = CyclePlant(setup("typ", 200e6), seed=SEED + 101)
    harness = await started(dut, plant)
    await calibrate(harness)
    if case.check(harness.outputs["lock"] == 1, "no first lock"):
        value = await harness.read(CTRL)
        case.check(value == CALIBRATE, f"CTRL reads 0x{value:02x} after the calibration, not the requested 0x01")
        written = harness.now
        await harness.write(CTRL, value | AUTO_RECAL)
        await harness.cycles(200)
        case.check(harness.first_change("preset", 1, written) is None, "setting auto_recal started a calibration")
        case.check(harness.first_change("lock", 0, written) is None, "lock fell")


# V7-10: a WINDOW write in lock waits for the next mode entry

@bench_test
async def v7_10_window_write(dut, cases):
    case = Case("v7_10_window_write_in_lock")
    cases.append(case)
    plant = CyclePlant(setup("typ", 200e6), seed=SEED + 110)
    harness = await started(dut, plant)
    await calibrate(harness, mode=CALIBRATE | AUTO_RECAL)
    if case.check(harness.outputs["lock"] == 1, "no first lock"):
        written = harness.now
        await harness.write(WINDOW, 0x96)
        await harness.cycles(3 * 515)
        flags = await status(harness)
        case.check(harness.first_change("lock", 0, written) is None, "lock fell after the WINDOW write")
        case.check(harness.first_change("preset", 1, written) is None, "a calibration started after the WINDOW write")
        case.check(flags["loss"] == 0, "status shows a loss of lock")
        await harness.write(CTRL, CALIBRATE | START)
        entered = harness.now
        await harness.cycles(cycles(plant, CALIBRATION_S), until=lambda h: h.outputs["lock"] or h.outputs["cal_fail"])
        case.check(harness.outputs["lock"] == 1, "no lock on the new windows")
        released = harness.first_change("div_rst", 0, entered)
        closed = harness.first_change("preset", 0, entered)
        if released is not None and closed is not None:
            # the trim's 981 cycles, then 2 search windows of 256 + 11 cycles and 2 of 512 + 11
            took = round((closed - released) * plant.setup.fref_hz / 2)
            case.figures["trim_and_search_cycles"] = took
            case.check(took >= 981 + 2 * 267 + 2 * 523, f"trim and search took {took} cycles, not the written search window")
