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


# inputs in the order of their codes in bench/logic/logic_bench_top.sv, less one
INPUTS = ("clk_logic", "fb_half", "phase_err", "vc_high", "vc_low", "rst_n", "psel", "penable", "pwrite", "paddr", "pwdata")
CLK, FB_HALF, PHASE_ERR, VC_HIGH, VC_LOW, RST_N, PSEL, PENABLE, PWRITE, PADDR, PWDATA = range(len(INPUTS))
PLAN_SLOTS = 64
PLAN_DELAY_BITS = 19
PLAN_WAIT = 15
NO_DELAY = 3


class Stimulus:
    """The controller's inputs as writes at steps of simulated time, planned ahead
    of the simulator and sent only when the harness reads the controller. Of the
    writes to one input at one step the last is kept, as with cocotb's own writes
    in a step, and a step's writes all land before any flop samples them. Under
    the logic bench's top the plan goes to the top's driver as words; on
    hokan_ctrl alone it is played through timers. One stimulus serves every
    harness on a top."""

    def __init__(self, dut):
        self.dut = dut
        try:
            self.plan = [dut.plan[slot]._handle for slot in range(PLAN_SLOTS)]
            self.go = dut.go._handle
            self.ctrl = dut.ctrl
        except AttributeError:
            self.plan = None
            self.ctrl = dut
        self.handles = [getattr(self.ctrl, name) for name in INPUTS]
        self.now = get_sim_time("step")
        self.at = self.now
        self.step = None
        self.written = {}
        self.groups = []
        self.levels = [None] * len(INPUTS)
        self.serial = 0

    def write(self, signal, value):
        if self.at != self.step:
            self.close()
            self.step = self.at
        self.written[signal] = value

    def advance(self, step):
        if step > self.at:
            self.at = step

    def close(self):
        """The open step's writes that change an input, as a group of the plan."""
        if self.written:
            levels = self.levels
            changed = [(signal, value) for signal, value in self.written.items() if levels[signal] != value]
            for signal, value in changed:
                levels[signal] = value
            if changed:
                self.groups.append((self.step, changed))
            self.written = {}

    def catch_up(self):
        """Take up the simulator's time after a test has ended, which cocotb moves on."""
        self.now = get_sim_time("step")
        self.advance(self.now)

    async def settle(self, delay=0):
        """Plan delay steps more, send the plan and wait until the simulator
        reaches its end."""
        self.at += delay
        self.close()
        groups, self.groups = self.groups, []
        now = self.now
        if self.plan is None:
            for step, changed in groups:
                if step > now:
                    await Timer(step - now, unit="step")
                    now = step
                for signal, value in changed:
                    self.handles[signal].value = value
        elif groups:
            self.send(groups, now)
        if self.at > now:
            await Timer(self.at - now, unit="step")
        self.now = self.at

    def send(self, groups, now):
        entries = []
        last = now
        most = (1 << PLAN_DELAY_BITS) - 1
        for step, changed in groups:
            delay = step - last
            while delay > most:
                entries.append(most << 12 | PLAN_WAIT << 8)
                delay -= most
            for signal, value in changed:
                entries.append(delay << 12 | (signal + 1) << 8 | value)
                delay = 0
            last = step
        if len(entries) >= PLAN_SLOTS:
            raise ModelError(f"{len(entries)} input changes in one plan, more than the top's {PLAN_SLOTS - 1}")
        entries.append(0)
        for handle, entry in zip(self.plan, entries):
            handle.set_signal_val_int(NO_DELAY, entry)
        self.serial ^= 1
        self.go.set_signal_val_int(NO_DELAY, self.serial)


def stimulus(dut):
    """The stimulus of dut, caught up with the simulator after a test ends."""
    global _stimulus
    if _stimulus is None or _stimulus.dut is not dut:
        _stimulus = Stimulus(dut)
    else:
        _stimulus.catch_up()
    return _stimulus


async def finish(dut):
    """Send what is planned for dut and wait until the simulator reaches it, so
    that the next test starts where it would have without the plan."""
    if _stimulus is not None and _stimulus.dut is dut:
        await _stimulus.settle()


_stimulus = None


class Harness:
    """hokan_ctrl closed around the cycle plant. The harness owns the clocks: the
    reference falls at every plant step's boundary, and clk_logic toggles there.
    Test code runs between logic cycles, just after a rising clk_logic edge, where
    the controller's outputs have settled and APB inputs may change. Inputs go
    through the top's Stimulus, so the simulator runs ahead in one wait a logic
    cycle, and a test must end with finish(dut) to bring it level."""

    def __init__(self, dut, plant):
        self.plant = plant
        self.stimulus = stimulus(dut)
        self.ctrl = self.stimulus.ctrl
        self.step_s = 10.0 ** cocotb.simulator.get_precision()
        self.half_period = 0.5 * plant.period
        self.origin = self.stimulus.at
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
        self.handles = [(name, getattr(self.ctrl, name)._handle) for name in OUTPUTS]
        self.bits = None
        self.applied = None
        self.prdata_handle = self.ctrl.prdata._handle

    # time

    def sim_steps(self, plant_time):
        return self.origin + round((plant_time + self.half_period) / self.step_s)

    @property
    def now(self):
        return self.plant.time

    # outputs

    def read_outputs(self):
        bits = [handle.get_signal_val_binstr() for _, handle in self.handles]
        if bits == self.bits:
            return self.outputs
        values = {}
        for (name, _), value in zip(self.handles, bits):
            if value.strip("01"):
                raise ModelError(f"hokan_ctrl drives {name} as {value} at {self.now * 1e6:.4f} us")
            values[name] = int(value, 2)
        for name, value in values.items():
            if self.outputs.get(name) != value:
                self.changes.append((self.now, name, value))
        self.outputs = values
        self.bits = bits
        return values

    def controls(self):
        o = self.outputs
        return Controls(o["pd_n"], o["preset"], o["div_rst"], o["band"], o["offset"], o["icp"])

    # one reference period

    async def tick(self):
        plant = self.plant
        stimulus = self.stimulus
        rising = self.boundary % 2 == 0
        self.clock = 1 if rising else 0
        stimulus.write(CLK, self.clock)
        if rising:
            await stimulus.settle(1)
            self.read_outputs()
            stimulus.write(PHASE_ERR, int(self.flag))
            self.flag = False
            # vctrl_mon responds in microseconds, and its outputs are updated once a logic cycle
            if self.monitor != self.driven:
                stimulus.write(VC_HIGH, self.monitor[0])
                stimulus.write(VC_LOW, self.monitor[1])
                self.driven = self.monitor
            # the plant takes the same outputs again without any change of its state
            if self.outputs is not self.applied:
                plant.apply(self.controls())
                self.applied = self.outputs
        elif self.prdata is not None:
            await stimulus.settle(1)
            bits = self.prdata_handle.get_signal_val_binstr()
            if bits.strip("01"):
                raise ModelError(f"hokan_ctrl drives prdata as {bits} at {self.now * 1e6:.4f} us")
            self.prdata = int(bits, 2)

        step = plant.step()
        self.flag = self.flag or step.flagged
        self.monitor = (step.vc_high, step.vc_low)
        if step.fb_half:
            self.pending.extend(step.fb_half)
            self.pending.sort()
        stop = plant.time
        while self.pending and self.pending[0][0] < stop:
            when, level = self.pending.pop(0)
            stimulus.advance(self.sim_steps(when))
            stimulus.write(FB_HALF, level)
        stimulus.advance(self.sim_steps(stop))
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
        stimulus = self.stimulus
        for signal in (CLK, FB_HALF, PHASE_ERR, VC_HIGH, VC_LOW, PSEL, PENABLE, PWRITE, PADDR, PWDATA, RST_N):
            stimulus.write(signal, 0)
        await self.tick()
        await self.cycles(reset_cycles)
        stimulus.write(RST_N, 1)
        await self.cycles(2)

    # register port

    async def write(self, address, data):
        stimulus = self.stimulus
        stimulus.write(PADDR, address)
        stimulus.write(PWDATA, data)
        stimulus.write(PWRITE, 1)
        stimulus.write(PSEL, 1)
        stimulus.write(PENABLE, 0)
        await self.cycles(1)
        stimulus.write(PENABLE, 1)
        await self.cycles(1)
        stimulus.write(PSEL, 0)
        stimulus.write(PENABLE, 0)
        stimulus.write(PWRITE, 0)

    async def read(self, address):
        stimulus = self.stimulus
        stimulus.write(PADDR, address)
        stimulus.write(PWRITE, 0)
        stimulus.write(PSEL, 1)
        stimulus.write(PENABLE, 0)
        await self.cycles(1)
        stimulus.write(PENABLE, 1)
        self.prdata = -1
        await self.tick()
        value = self.prdata
        self.prdata = None
        await self.tick()
        stimulus.write(PSEL, 0)
        stimulus.write(PENABLE, 0)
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
    await finish(dut)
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
