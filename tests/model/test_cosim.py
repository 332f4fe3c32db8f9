import unittest
from unittest import mock

from model import ModelError, cosim
from model.cosim import CLK, FB_HALF, PADDR, PHASE_ERR, PLAN_SLOTS, Stimulus


class Handle:
    """A simulator handle that keeps what is written to it."""

    def __init__(self):
        self.writes = []

    def set_signal_val_int(self, action, value):
        self.writes.append((action, value))

    @property
    def last(self):
        return self.writes[-1][1] if self.writes else None


class Value:
    def __init__(self, handle):
        self._handle = handle


class Top:
    """The bench's top: a plan of slots, go and the controller."""

    def __init__(self):
        self.slots = [Handle() for _ in range(PLAN_SLOTS)]
        self.plan = [Value(handle) for handle in self.slots]
        self.go = Value(Handle())
        self.ctrl = Controller()


class Port:
    def __init__(self, log, name):
        self.log = log
        self.name = name

    @property
    def value(self):
        return None

    @value.setter
    def value(self, level):
        self.log.append((self.log.now, self.name, level))


class Log(list):
    now = 0


class Controller:
    """hokan_ctrl alone, whose inputs are written one at a time."""

    def __init__(self):
        self.log = Log()
        for name in cosim.INPUTS:
            setattr(self, name, Port(self.log, name))


def stimulus(top, now=1000):
    with mock.patch.object(cosim, "get_sim_time", return_value=now):
        return Stimulus(top)


def settle(target, delay=0):
    """Run settle(), the waits it asks for standing in for the simulator;
    returns the waits in steps."""
    waits = []
    routine = target.settle(delay)
    while True:
        try:
            timer = routine.send(None)
        except StopIteration:
            return waits
        waits.append(timer._sim_steps)
        ports = getattr(target.ctrl, "log", None)
        if ports is not None:
            ports.now += timer._sim_steps


def entries(top):
    """The plan as (delay, code, value), up to the entry that ends it."""
    plan = []
    for handle in top.slots:
        if not handle.writes:
            break
        word = handle.last
        if word == 0:
            return plan
        plan.append((word >> 12, word >> 8 & 15, word & 255))
    raise AssertionError("the plan has no end")


class PlanTest(unittest.TestCase):
    def test_writes_become_entries(self):
        top = Top()
        plan = stimulus(top)
        plan.write(CLK, 1)
        plan.write(FB_HALF, 0)
        plan.advance(1100)
        plan.write(FB_HALF, 1)
        plan.advance(1103)
        plan.write(PADDR, 13)
        waits = settle(plan, 5)
        self.assertEqual(entries(top), [(0, CLK + 1, 1), (0, FB_HALF + 1, 0), (100, FB_HALF + 1, 1), (3, PADDR + 1, 13)])
        self.assertEqual(waits, [108])
        self.assertEqual(top.go._handle.last, 1)
        self.assertEqual(plan.now, 1108)

    def test_last_write_of_a_step_wins(self):
        top = Top()
        plan = stimulus(top)
        plan.write(FB_HALF, 0)
        plan.write(CLK, 0)
        settle(plan, 1)
        # fb_half up and down again in one step is no edge at all
        plan.write(FB_HALF, 1)
        plan.write(CLK, 1)
        plan.write(FB_HALF, 0)
        settle(plan, 1)
        self.assertEqual(entries(top), [(0, CLK + 1, 1)])
        self.assertEqual(top.go._handle.last, 0)

    def test_unchanged_levels_are_left_out(self):
        top = Top()
        plan = stimulus(top)
        plan.write(PHASE_ERR, 0)
        settle(plan, 1)
        go = len(top.go._handle.writes)
        plan.write(PHASE_ERR, 0)
        waits = settle(plan, 2)
        self.assertEqual(len(top.go._handle.writes), go)
        self.assertEqual(waits, [2])

    def test_time_only_moves_on(self):
        top = Top()
        plan = stimulus(top, now=0)
        plan.advance(7)
        plan.write(CLK, 1)
        plan.advance(5)
        plan.write(FB_HALF, 1)
        plan.advance(7 + 5063)
        plan.write(CLK, 0)
        settle(plan, 1)
        self.assertEqual(entries(top), [(7, CLK + 1, 1), (0, FB_HALF + 1, 1), (5063, CLK + 1, 0)])

    def test_long_gap_waits(self):
        top = Top()
        plan = stimulus(top, now=0)
        most = (1 << cosim.PLAN_DELAY_BITS) - 1
        plan.advance(2 * most + 10)
        plan.write(CLK, 1)
        settle(plan, 1)
        self.assertEqual(entries(top), [(most, cosim.PLAN_WAIT, 0), (most, cosim.PLAN_WAIT, 0), (10, CLK + 1, 1)])

    def test_full_plan_fails(self):
        top = Top()
        plan = stimulus(top, now=0)
        for step in range(PLAN_SLOTS):
            plan.advance(step)
            plan.write(FB_HALF, step % 2)
        with self.assertRaises(ModelError):
            settle(plan, 1)

    def test_caught_up_after_a_test(self):
        top = Top()
        plan = stimulus(top, now=0)
        plan.advance(50)
        settle(plan)
        with mock.patch.object(cosim, "get_sim_time", return_value=51):
            plan.catch_up()
        self.assertEqual((plan.at, plan.now), (51, 51))


class TimersTest(unittest.TestCase):
    def test_played_through_timers(self):
        controller = Controller()
        plan = stimulus(controller, now=0)
        self.assertIsNone(plan.plan)
        plan.write(CLK, 1)
        plan.advance(40)
        plan.write(FB_HALF, 1)
        plan.write(FB_HALF, 0)
        plan.write(PHASE_ERR, 1)
        plan.advance(45)
        plan.write(PHASE_ERR, 0)
        waits = settle(plan, 5)
        self.assertEqual(controller.log, [(0, "clk_logic", 1), (40, "fb_half", 0), (40, "phase_err", 1), (45, "phase_err", 0)])
        self.assertEqual(waits, [40, 5, 5])


if __name__ == "__main__":
    unittest.main()
