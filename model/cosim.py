import json
import os

import cocotb
import cocotb.simulator
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from model import ModelError
from model.cycle import Controls, CyclePlant, load_setup

CTRL, WINDOW, BAND_OVR, OFFSET_OVR = 0, 1, 2, 3
ICP_TABLE = 4
STATUS, CODES, READ_SEL, READ_DATA = 12, 13, 14, 15
POWER_DOWN, CALIBRATE, LOCKED, BAND_HOLD = 0, 1, 2, 3
START, AUTO_RECAL = 0x4, 0x8

OUTPUTS = ("pd_n", "preset", "div_rst", "band", "offset", "icp", "lock", "cal_fail")


class Harness:
    """hokan_ctrl closed around the cycle plant. The harness owns the clocks: the
    reference falls at every plant step's boundary, and clk_logic toggles there.
    Test code runs between logic cycles, just after a rising clk_logic edge, where
    the controller's outputs have settled and APB inputs may change."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.step_s = 10.0 ** cocotb.simulator.get_precision()
        self.origin = get_sim_time("step")
        self.boundary = 0
        self.clock = 0
        self.pending = []
        self.flag = False
        self.monitor = (0, 0)
        self.driven = (0, 0)
        self.outputs = {}
        self.changes = []
        self.prdata = None
        # the simulator's bit string, read without building a LogicArray a bit, which
        # cost about a third of a run's CPU; cocotb 2.1 keeps it on the private _handle
        self.handles = [(name, getattr(dut, name)._handle) for name in OUTPUTS]
        self.clk_logic = dut.clk_logic
        self.fb_half = dut.fb_half
        self.phase_err = dut.phase_err
        self.vc_high = dut.vc_high
        self.vc_low = dut.vc_low

    # time

    def sim_steps(self, plant_time):
        return self.origin + int(round((plant_time + 0.5 * self.plant.period) / self.step_s))

    async def wait_until(self, plant_time):
        target = self.sim_steps(plant_time)
        now = get_sim_time("step")
        if target > now:
            await Timer(target - now, unit="step")

    @property
    def now(self):
        return self.plant.time

    # outputs

    def read_outputs(self):
        values = {}
        for name, handle in self.handles:
            bits = handle.get_signal_val_binstr()
            if bits.strip("01"):
                raise ModelError(f"hokan_ctrl drives {name} as {bits} at {self.now * 1e6:.4f} us")
            values[name] = int(bits, 2)
        for name, value in values.items():
            if self.outputs.get(name) != value:
                self.changes.append((self.now, name, value))
        self.outputs = values
        return values

    def controls(self):
        o = self.outputs
        return Controls(o["pd_n"], o["preset"], o["div_rst"], o["band"], o["offset"], o["icp"])

    # one reference period

    async def tick(self):
        plant = self.plant
        rising = self.boundary % 2 == 0
        self.clock = 1 if rising else 0
        self.clk_logic.value = self.clock
        if rising:
            await Timer(1, unit="step")
            self.read_outputs()
            self.phase_err.value = int(self.flag)
            self.flag = False
            # vctrl_mon responds in microseconds, and its outputs are updated once a logic cycle
            if self.monitor != self.driven:
                self.vc_high.value, self.vc_low.value = self.monitor
                self.driven = self.monitor
            plant.apply(self.controls())
        elif self.prdata is not None:
            await Timer(1, unit="step")
            value = self.dut.prdata.value
            if not value.is_resolvable:
                raise ModelError(f"hokan_ctrl drives prdata as {value} at {self.now * 1e6:.4f} us")
            self.prdata = int(value)

        step = plant.step()
        self.flag = self.flag or step.flagged
        self.monitor = (step.vc_high, step.vc_low)
        self.pending.extend(step.fb_half)
        self.pending.sort()
        stop = plant.time
        while self.pending and self.pending[0][0] < stop:
            when, level = self.pending.pop(0)
            await self.wait_until(when)
            self.fb_half.value = level
        await self.wait_until(stop)
        self.boundary += 1

    async def cycles(self, count, until=None):
        """Run whole logic cycles; with until, stop early after the first rising
        edge at which until(self) holds, and say whether it did."""
        for _ in range(count):
            await self.tick()
            await self.tick()
            if until is not None and until(self):
                return True
        return False

    # start

    async def start(self, reset_cycles=4):
        dut = self.dut
        for name in ("clk_logic", "fb_half", "phase_err", "vc_high", "vc_low", "psel", "penable", "pwrite"):
            getattr(dut, name).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.rst_n.value = 0
        await self.tick()
        await self.cycles(reset_cycles)
        dut.rst_n.value = 1
        await self.cycles(2)

    # register port

    async def write(self, address, data):
        dut = self.dut
        dut.paddr.value = address
        dut.pwdata.value = data
        dut.pwrite.value = 1
        dut.psel.value = 1
        dut.penable.value = 0
        await self.cycles(1)
        dut.penable.value = 1
        await self.cycles(1)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        dut.paddr.value = address
        dut.pwrite.value = 0
        dut.psel.value = 1
        dut.penable.value = 0
        await self.cycles(1)
        dut.penable.value = 1
        self.prdata = -1
        await self.tick()
        value = self.prdata
        self.prdata = None
        await self.tick()
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def read_data(self, select):
        await self.write(READ_SEL, select)
        return await self.read(READ_DATA)

    # record

    def first_change(self, name, value, after=0.0):
        for when, changed, level in self.changes:
            if changed == name and (value is None or level == value) and when > after:
                return when
        return None


async def cold_start(dut, plant, limit_s):
    """Power-up, a write of mode calibrate, and the time from that write to lock."""
    harness = Harness(dut, plant)
    await harness.start()
    await harness.write(CTRL, CALIBRATE)
    written = harness.now
    cycles = int(limit_s * plant.setup.fref_hz / 2) + 1
    locked = await harness.cycles(cycles, until=lambda h: h.outputs["lock"] or h.outputs["cal_fail"])
    locked = locked and harness.outputs["lock"] == 1
    return {
        "locked": bool(locked),
        "lock_s": harness.now - written if locked else None,
        "cal_fail": harness.outputs["cal_fail"],
        "band": harness.outputs["band"],
        "offset": harness.outputs["offset"],
        "vctrl_v": plant.vctrl,
        "slips": len(plant.slips),
    }


@cocotb.test()
async def coldstart(dut):
    with open(os.environ["HOKAN_COSIM_JOB"]) as handle:
        job = json.load(handle)
    result = {}
    try:
        setup = load_setup(job["plant"], job["fref_hz"], vco_table=job.get("vco_table"))
        plant = CyclePlant(setup, seed=job.get("seed", 1))
        result = await cold_start(dut, plant, job["limit_s"])
    except ModelError as error:
        result = {"error": str(error)}
    with open(job["result"], "w") as handle:
        json.dump(result, handle)
