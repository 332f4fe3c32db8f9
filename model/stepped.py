import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model import ModelError
from model.divider import Divider
from model.sampling import reference_edge

SUBSTEPS = 32
SHORTEST_PULSE_S = 1e-15
EDGE_TOLERANCE_S = 1e-17


@dataclass
class State:
    time: float
    modes: np.ndarray
    vco: float
    ilfd: float
    detune: float


class SteppedLoop:
    """The loop advanced edge by edge from a phase step.

    The pump's charge for each cycle flows as a constant current between the
    ref and fb edges. The VCO and ILFD excess phases are in cycles of their own
    outputs. Unless a reference frequency is given, the reference runs at the
    VCO's frequency at the start vctrl over the divide ratio, so the run starts
    in lock apart from the step.
    """

    def __init__(self, loop_filter, curve, pump, code, divider=None, ilfd_corner_hz=None, substeps=SUBSTEPS):
        self.filter = loop_filter.propagator()
        self.curve = curve
        self.pump = pump
        self.code = code
        self.divider = divider if divider is not None else Divider(32)
        self.ilfd_rate = None if ilfd_corner_hz is None else 2.0 * math.pi * ilfd_corner_hz
        self.substeps = substeps

    def run(self, start_error_s, cycles, vctrl_v, fref_hz=None):
        if fref_hz is None:
            self.nominal = self.curve.frequency(vctrl_v)
        elif fref_hz > 0.0 and math.isfinite(fref_hz):
            self.nominal = self.divider.ratio * fref_hz
        else:
            raise ModelError(f"reference frequency {fref_hz!r}: must be positive and finite")
        self.period = self.divider.ratio / self.nominal
        self.substep = self.period / self.substeps
        delay = self.divider.delay_s
        if abs(start_error_s) >= self.period / 2.0:
            raise ModelError("the start error must be under half a reference period")

        modes = self.filter.modes([vctrl_v] * 3)
        detune = self.curve.frequency(vctrl_v) - self.nominal
        state = State(min(0.0, start_error_s), modes, 0.0, 0.0, detune)

        # cycle 0 is the step itself, and the divided phase's origin is set
        # so that fb crosses at the start error less the divider delay
        crossing = start_error_s - delay
        if start_error_s >= 0.0:
            charge = self.pump.charge(start_error_s, self.filter.vcp(state.modes), self.code)
            if crossing > state.time and start_error_s >= SHORTEST_PULSE_S:
                current = charge / start_error_s
                state = self.advance(state, crossing - state.time, current)
                origin = self.fb_phase(state)
                state = self.advance(state, start_error_s - crossing, current)
            else:
                origin = crossing / self.period
                state = self.pulse(state, start_error_s, charge)
        else:
            origin = crossing / self.period
            charge = self.pump.charge(start_error_s, self.filter.vcp(state.modes), self.code)
            state = self.pulse(state, -start_error_s, charge)

        errors = [start_error_s]
        for cycle in range(1, cycles):
            state, error = self.cycle(state, cycle, cycle + origin)
            errors.append(error)
        return np.array(errors)

    def cycle(self, state, cycle, target):
        delay = self.divider.delay_s
        ref = reference_edge(cycle, self.period)
        half = self.period / 2.0

        # fb early
        crossed, state = self.find_crossing(state, ref - delay, 0.0, target)
        if crossed:
            fb = state.time + delay
            error = fb - ref
            if error < -half:
                raise ModelError(f"cycle {cycle}: fb leads by more than half a reference period (a slip)")
            state = self.advance(state, delay, 0.0)
            charge = self.pump.charge(error, self.filter.vcp(state.modes), self.code)
            return self.pulse(state, -error, charge), error

        # fb crossed within the divider delay, so its edge is late but no
        # longer depends on the pulse
        crossed, probe = self.find_crossing(state, ref, 0.0, target)
        if crossed:
            error = probe.time + delay - ref
            state = self.advance(state, ref - state.time, 0.0)
            charge = self.pump.charge(error, self.filter.vcp(state.modes), self.code)
            return self.pulse(state, error, charge), error
        state = probe

        # fb late, where the up pulse speeds the VCO before the fb edge
        # arrives, so the edge and the charge are iterated until they agree
        vcp = self.filter.vcp(state.modes)
        limit = ref + half - delay
        crossed, guess = self.find_crossing(state, limit, 0.0, target)
        if not crossed:
            raise ModelError(f"cycle {cycle}: fb lags by more than half a reference period (a slip)")
        error = guess.time + delay - ref
        for _ in range(50):
            charge = self.pump.charge(error, vcp, self.code)
            if error < SHORTEST_PULSE_S:
                current = 0.0
                start = self.impulse(state, charge)
            else:
                current = charge / error
                start = state
            crossed, edge = self.find_crossing(start, limit, current, target)
            if not crossed:
                raise ModelError(f"cycle {cycle}: fb lags by more than half a reference period (a slip)")
            settled = abs(edge.time + delay - ref - error) < EDGE_TOLERANCE_S
            error = edge.time + delay - ref
            if settled:
                return self.advance(edge, delay, current), error
        raise ModelError(f"cycle {cycle}: the fb edge and the pump charge did not agree")

    def fb_phase(self, state):
        return self.divider.fb_phase(state.time, state.ilfd, self.period)

    def pulse(self, state, duration, charge):
        if duration < SHORTEST_PULSE_S:
            state = self.impulse(state, charge)
            state.time += duration
            return state
        return self.advance(state, duration, charge / duration)

    def impulse(self, state, charge):
        modes = self.filter.impulse(state.modes, charge)
        detune = self.curve.frequency(self.filter.vctrl(modes)) - self.nominal
        return State(state.time, modes, state.vco, state.ilfd, detune)

    def split(self, duration):
        count = max(1, math.ceil(duration / self.substep - 1e-9))
        length = duration / count
        return count, length, (self.filter.step(length / 2.0), self.filter.step(length))

    def advance(self, state, duration, current):
        if duration <= 0.0:
            return state
        count, length, steps = self.split(duration)
        for _ in range(count):
            state = self.step(state, length, current, steps)
        return state

    def find_crossing(self, state, stop, current, target):
        """March to stop under a constant current; on the sub-step where the
        divided phase reaches target, solve for the crossing inside it."""
        if self.fb_phase(state) >= target:
            raise ModelError("the fb phase passed its edge before the search began (a slip)")
        duration = stop - state.time
        if duration <= 0.0:
            return False, state
        count, length, steps = self.split(duration)
        for _ in range(count):
            after = self.step(state, length, current, steps)
            if self.fb_phase(after) >= target:
                inside = brentq(
                    lambda x: self.fb_phase(self.step(state, x, current)) - target,
                    0.0,
                    length,
                    xtol=1e-19,
                )
                return True, self.step(state, inside, current)
            state = after
        return False, state

    def step(self, state, length, current, steps=None):
        """One Runge-Kutta step of the phases, with vctrl from the exact filter
        at the start, middle and end."""
        if length <= 0.0:
            return state
        if steps is None:
            steps = (self.filter.step(length / 2.0), self.filter.step(length))
        (decay_half, held_half), (decay, held) = steps
        middle = decay_half * state.modes + held_half * current
        modes = decay * state.modes + held * current
        detune_middle = self.curve.frequency(self.filter.vctrl(middle)) - self.nominal
        detune_end = self.curve.frequency(self.filter.vctrl(modes)) - self.nominal

        vco = state.vco + length / 6.0 * (state.detune + 4.0 * detune_middle + detune_end)
        if self.ilfd_rate is None:
            ilfd = vco / 2.0
        else:
            rate = self.ilfd_rate
            half = length / 2.0
            k1 = rate * (state.vco / 2.0 - state.ilfd)
            vco_half = state.vco + half * state.detune
            k2 = rate * (vco_half / 2.0 - (state.ilfd + half * k1))
            vco_half = state.vco + half * detune_middle
            k3 = rate * (vco_half / 2.0 - (state.ilfd + half * k2))
            vco_end = state.vco + length * detune_middle
            k4 = rate * (vco_end / 2.0 - (state.ilfd + length * k3))
            ilfd = state.ilfd + length / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4)
        return State(state.time + length, modes, vco, ilfd, detune_end)
