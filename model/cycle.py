import bisect
import math
import random
import weakref
from dataclasses import dataclass, field

from model import ModelError

VREF_V = 0.6
PRESET_TAU_S = 0.1e-6
LOCK_DET_S = 0.3e-9
FB_HALF_DELAY_S = 0.1e-9
DIVIDER_DELAY_S = 0.2e-9
RELEASE_PERIODS = 8
TSPC_RATIO = 16
OFFSET_STEP = 0.005
OFFSET_CENTRE = 16
RELOCK_S = 8e-9
SUBSTEPS = 2

# vctrl_mon's thresholds and the pump's upper rail at typ (vctrl_mon bench, commit b8ad649);
# the rail is the supply, because nothing draws dc from vctrl
MONITOR_LOW_V = 0.231
MONITOR_HIGH_V = 1.015
PUMP_RAIL_V = 1.2

# tuning tables: linear between points 2 mV apart, within 1 kHz of the curve at 2 GHz/V^2
TABLE_LOW_V = -0.3
TABLE_HIGH_V = 1.5
TABLE_STEP_V = 0.002

IDLE, UP, DOWN = 0, 1, -1

# tables by curve, shared by every plant on the same curves
TABLES = weakref.WeakKeyDictionary()


def interpolate(xs, ys, x):
    """np.interp on lists: linear inside, the end value outside."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    i = bisect.bisect_right(xs, x) - 1
    return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])


class FastCurve:
    """A tuning curve tabulated for the plant's inner loop; beyond the table it
    goes on at the curve's own frequency."""

    def __init__(self, curve):
        self.curve = curve
        self.count = int(round((TABLE_HIGH_V - TABLE_LOW_V) / TABLE_STEP_V))
        self.values = None

    def frequency(self, v):
        position = (v - TABLE_LOW_V) / TABLE_STEP_V
        i = int(position)
        if position < 0.0 or i >= self.count:
            return self.curve.frequency(v)
        if self.values is None:
            self.values = TABLES.get(self.curve)
            if self.values is None:
                self.values = [self.curve.frequency(TABLE_LOW_V + k * TABLE_STEP_V) for k in range(self.count + 1)]
                TABLES[self.curve] = self.values
        low = self.values[i]
        return low + (self.values[i + 1] - low) * (position - i)


class ShiftedCurve:
    """The shape of a measured band moved to another band's frequency at vref."""

    def __init__(self, base, shift_hz):
        self.base = base
        self.shift = shift_hz

    def frequency(self, v):
        return self.base.frequency(v) + self.shift


class FastPump:
    """ChargePump.charge and .current on plain floats, for one call a pulse."""

    def __init__(self, pump):
        self.codes = list(pump.codes)
        self.code = pump.code
        self.vcp = [float(v) for v in pump.vcp]
        self.phase = [float(p) for p in pump.phase]
        self.columns = [[float(x) for x in column] for column in pump.charge_table.T]
        self.currents = {code: [float(x) for x in row] for code, row in zip(self.codes, pump.current_table)}

    def current(self, vcp, code):
        if code not in self.currents:
            raise ModelError(f"pump code {code} is not among the measured codes {self.codes}")
        return interpolate(self.vcp, self.currents[code], vcp)

    def charge(self, error_s, vcp, code):
        current = self.current(vcp, code)
        scale = current / self.current(vcp, self.code)
        if error_s > self.phase[-1]:
            end = interpolate(self.vcp, self.columns[-1], vcp) * scale
            return end + current * (error_s - self.phase[-1])
        if error_s < self.phase[0]:
            end = interpolate(self.vcp, self.columns[0], vcp) * scale
            return end + current * (error_s - self.phase[0])
        row = [interpolate(self.vcp, column, vcp) for column in self.columns]
        return interpolate(self.phase, row, error_s) * scale


class FastFilter:
    """FilterPropagator's eigenbasis on plain floats."""

    def __init__(self, loop_filter):
        propagator = loop_filter.propagator()
        self.rates = [float(r) for r in propagator.rates]
        self.to_nodes = [[float(x) for x in row] for row in propagator.to_nodes]
        self.to_modes = [[float(x) for x in row] for row in propagator.to_modes]
        self.drive = [float(x) for x in propagator.drive]

    def modes(self, voltages):
        return [sum(row[j] * voltages[j] for j in range(3)) for row in self.to_modes]

    def voltages(self, modes):
        return [sum(row[j] * modes[j] for j in range(3)) for row in self.to_nodes]

    def vcp(self, modes):
        row = self.to_nodes[1]
        return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]

    def vctrl(self, modes):
        row = self.to_nodes[2]
        return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]

    def advance(self, modes, duration, current):
        result = []
        for rate, mode, drive in zip(self.rates, modes, self.drive):
            z = -rate * duration
            if abs(z) < 1e-8:
                held = duration * (1.0 + z / 2.0)
            else:
                held = duration * math.expm1(z) / z
            result.append(math.exp(z) * mode + held * drive * current)
        return result

    def advance_halves(self, modes, duration, current):
        """advance() over half of duration and over all of it, as two calls would give."""
        half = duration / 2.0
        middle = []
        end = []
        exp = math.exp
        expm1 = math.expm1
        for rate, mode, drive in zip(self.rates, modes, self.drive):
            z = -rate * half
            if abs(z) < 1e-8:
                held = half * (1.0 + z / 2.0)
            else:
                held = half * expm1(z) / z
            middle.append(exp(z) * mode + held * drive * current)
            z = -rate * duration
            if abs(z) < 1e-8:
                held = duration * (1.0 + z / 2.0)
            else:
                held = duration * expm1(z) / z
            end.append(exp(z) * mode + held * drive * current)
        return middle, end

    def impulse(self, modes, charge):
        return [mode + drive * charge for mode, drive in zip(modes, self.drive)]


@dataclass(frozen=True)
class Ilfd:
    """Free-running frequency over half the VCO's: 1 + step (code - centre_code),
    the same in every band and at every vctrl, and locked when that lies within
    half_range of 1. A hole is a code whose bank misses its step, as a carry
    through every bit can, and sits twice the half-range higher."""

    half_range: float
    centre_code: float
    step: float = OFFSET_STEP
    holes: frozenset = frozenset()
    relock_s: float = RELOCK_S

    @classmethod
    def from_tank(cls, lock_range, tank_offset, holes=(), step=OFFSET_STEP):
        """A tank tank_offset high at the bank's centre code, locking within
        lock_range of its free-running frequency."""
        return cls(lock_range, OFFSET_CENTRE - tank_offset / step, step, frozenset(holes))

    @classmethod
    def from_plateau(cls, lock_low_hz, lock_high_hz, plateau_low, plateau_high):
        """The trim's plateau and the lock edges at its centre: the half-range is
        the edges' over their mean, and the step puts exactly the plateau's
        codes inside it."""
        if not 0 <= plateau_low <= plateau_high <= 31:
            raise ModelError(f"ilfd plateau {plateau_low} to {plateau_high} is not inside codes 0 to 31")
        if not 0.0 < lock_low_hz < lock_high_hz:
            raise ModelError("ilfd lock edges must be positive and rising")
        half_range = (lock_high_hz - lock_low_hz) / (lock_high_hz + lock_low_hz)
        width = plateau_high - plateau_low + 1
        return cls(half_range, (plateau_low + plateau_high) / 2.0, 2.0 * half_range / width)

    def ratio(self, code):
        miss = 2.0 * self.half_range if code in self.holes else 0.0
        return 1.0 + self.step * (code - self.centre_code) + miss

    def locks(self, code, vco_over_nominal=1.0):
        # a plateau edge that falls on a code counts it in
        return abs(1.0 - self.ratio(code) / vco_over_nominal) <= self.half_range + 1e-12


@dataclass
class Scenario:
    """Faults and conditions laid on the plant. A clamp holds vctrl itself as
    the VCO and vctrl_mon see it. A ceiling caps a band's frequency and leaves
    vctrl free. A shift moves a band's whole curve, as a tank that moved after
    the calibration."""

    drift_hz: float = 0.0
    drift_start_s: float = 0.0
    drift_duration_s: float = 0.0
    clamp_low_v: float = -math.inf
    clamp_high_v: float = math.inf
    dead_pump: bool = False
    ceilings: dict = field(default_factory=dict)
    shifts: dict = field(default_factory=dict)
    detector_offset_s: float = 0.0
    jitter_s: float = 0.0

    def drift(self, t):
        if self.drift_hz == 0.0 or t <= self.drift_start_s:
            return 0.0
        if self.drift_duration_s <= 0.0 or t >= self.drift_start_s + self.drift_duration_s:
            return self.drift_hz
        return self.drift_hz * (t - self.drift_start_s) / self.drift_duration_s


@dataclass
class Setup:
    fref_hz: float
    curves: dict
    loop_filter: object
    pump: object
    ilfd: Ilfd
    preset_tau_s: float = PRESET_TAU_S
    vref_v: float = VREF_V
    lock_det_s: float = LOCK_DET_S
    corner: str = ""
    monitor_low_v: float = MONITOR_LOW_V
    monitor_high_v: float = MONITOR_HIGH_V
    rail_v: float = PUMP_RAIL_V


@dataclass
class Controls:
    pd_n: int = 0
    preset: int = 1
    div_rst: int = 1
    band: int = 8
    offset: int = 16
    icp: int = 1


@dataclass
class Step:
    """What one plant step hands to the controller: the fb_half levels and
    their times, the lock_det flag of every reference edge inside, and
    vctrl_mon's outputs at the step's end."""

    fb_half: list
    flagged: bool
    vc_high: int = 0
    vc_low: int = 0


class CyclePlant:
    """The loop around the controller, one reference period a step, from one
    falling reference edge (the logic clock's edge) to the next.

    The reference rises at k T. Phase error is the fb edge less the ref edge it
    pairs with, positive when fb is late, which gives up current. A pump pulse
    flows at the pump's current and its end adds what the measured charge
    holds beyond that, so each pulse delivers Q(error, vcp) in all.
    """

    def __init__(self, setup, scenario=None, seed=1):
        if len(setup.curves) != 16 or sorted(setup.curves) != list(range(16)):
            raise ModelError("the cycle plant needs a tuning curve for every band 0 to 15")
        self.setup = setup
        self.scenario = scenario if scenario is not None else Scenario()
        self.random = random.Random(seed)
        self.period = 1.0 / setup.fref_hz
        self.curves = {band: FastCurve(curve) for band, curve in setup.curves.items()}
        self.filter = FastFilter(setup.loop_filter)
        self.pump = FastPump(setup.pump)
        self.ilfd = setup.ilfd
        self.undrifted = {}
        self.substep = self.period / SUBSTEPS

        self.time = -0.5 * self.period
        self.modes = self.filter.modes([0.0, 0.0, 0.0])
        self.controls = Controls()
        self.vco_phase = 0.0
        self.ilfd_phase = self.random.random()
        self.locked = False
        self.settled = False
        self.relock_until = -math.inf
        self.next_fb = None
        self.fb_pending = []
        self.fb_half = 0
        self.state = IDLE
        self.state_since = -math.inf
        self.pulse_start = 0.0
        self.pulse_current = 0.0
        self.pulse_vcp = 0.0
        self.pulse_duration = 0.0
        self.samples = []
        self.flagged = False
        self.slips = []
        self.errors = []
        self.resets = []

    # state

    @property
    def vctrl(self):
        return self.filter.vctrl(self.modes)

    @property
    def vcp(self):
        return self.filter.vcp(self.modes)

    def held(self, v):
        return min(max(v, self.scenario.clamp_low_v), self.scenario.clamp_high_v)

    def monitor(self):
        """vctrl_mon's (vc_high, vc_low) on the clamped vctrl; both low while powered down."""
        if not self.controls.pd_n:
            return 0, 0
        v = self.held(self.vctrl)
        return int(v > self.setup.monitor_high_v), int(v < self.setup.monitor_low_v)

    def band_frequency(self, v):
        """The present band's frequency at v, without the drift: what the ILFD's
        tank, which shares vctrl and follows the band, tracks."""
        scenario = self.scenario
        band = self.controls.band
        f = self.curves[band].frequency(min(max(v, scenario.clamp_low_v), scenario.clamp_high_v))
        f += scenario.shifts.get(band, 0.0)
        if band in scenario.ceilings:
            f = min(f, scenario.ceilings[band])
        return f

    def band_frequencies(self, voltages):
        """band_frequency() at each of voltages."""
        scenario = self.scenario
        band = self.controls.band
        curve = self.curves[band]
        low = scenario.clamp_low_v
        high = scenario.clamp_high_v
        shift = scenario.shifts.get(band, 0.0)
        ceiling = scenario.ceilings.get(band)
        frequencies = []
        for v in voltages:
            f = curve.frequency(min(max(v, low), high))
            f += shift
            if ceiling is not None:
                f = min(f, ceiling)
            frequencies.append(f)
        return frequencies

    def vco_frequency(self, v, t):
        return self.band_frequency(v) + self.scenario.drift(t)

    def ilfd_free(self, v):
        return self.ilfd.ratio(self.controls.offset) * self.band_frequency(v) / 2.0

    def apply(self, controls):
        """New controller outputs at the present time, a logic clock edge."""
        old = self.controls
        now = self.time
        if (controls.band, controls.offset) != (old.band, old.offset) or (controls.pd_n and not old.pd_n):
            self.locked = False
            self.relock_until = now + self.ilfd.relock_s
        if controls.div_rst:
            if self.fb_half:
                self.resets.append((now + FB_HALF_DELAY_S, 0))
            self.next_fb = None
            self.fb_pending = []
            self.fb_half = 0
        elif old.div_rst:
            self.next_fb = math.floor(self.ilfd_phase) + RELEASE_PERIODS
        if (controls.preset or not controls.pd_n) and self.state != IDLE:
            self.settle_samples(now)
            self.state = IDLE
            self.state_since = now
        if not controls.preset or not controls.pd_n:
            self.settled = False
        self.controls = Controls(controls.pd_n, controls.preset, controls.div_rst,
                                 controls.band, controls.offset, controls.icp)

    # one step

    def step(self):
        """Advance one reference period; returns a Step."""
        start = self.time
        stop = start + self.period
        ref = start + 0.5 * self.period
        self.flagged = False
        changes, self.resets = self.resets, []
        self.check_lock(start)

        if not self.controls.pd_n:
            self.settle_samples(stop)
            self.time = stop
            return Step(changes, self.flagged)

        if self.controls.preset:
            self.relax(stop - start)
            if self.open_loop(start, stop, ref, changes):
                self.time = stop
                return Step(changes, self.flagged, *self.monitor())

        pending_ref = ref
        t = start
        while t < stop:
            end = min(stop, t + self.substep)
            if pending_ref is not None:
                end = min(end, pending_ref)
            if self.fb_pending:
                end = min(end, self.fb_pending[0])
            if t < self.relock_until < end:
                end = self.relock_until

            crossed = self.integrate(t, end)
            if crossed is not None:
                t = crossed
                self.divider_edge(t)
                continue
            t = end
            if t == self.relock_until:
                self.check_lock(t)
            while self.fb_pending and self.fb_pending[0] <= t:
                self.fb_edge(self.fb_pending.pop(0), changes)
            if pending_ref is not None and t >= pending_ref:
                pending_ref = None
                self.ref_edge(t)
        self.settle_samples(stop)
        self.time = stop
        return Step(changes, self.flagged, *self.monitor())

    def open_loop(self, start, stop, ref, changes):
        """A step with the loop open and vctrl settled at vref, where every
        frequency holds and the fb edges follow in closed form; declines when
        anything moves inside the step."""
        scenario = self.scenario
        if self.settled is not True or start < self.relock_until <= stop:
            return False
        if scenario.drift_hz == 0.0:
            drift = 0.0
        else:
            drift = scenario.drift(start)
            if drift != scenario.drift(stop):
                return False
        band = self.band_frequency(self.vctrl)
        f_vco = band + drift
        f_ilfd = f_vco / 2.0 if self.locked else self.ilfd.ratio(self.controls.offset) * band / 2.0
        duration = stop - start
        if self.next_fb is not None:
            while self.ilfd_phase + f_ilfd * duration >= self.next_fb:
                self.divider_edge(start + (self.next_fb - self.ilfd_phase) / f_ilfd)
            while self.fb_pending and self.fb_pending[0] <= stop:
                self.fb_edge(self.fb_pending.pop(0), changes)
        self.vco_phase += f_vco * duration
        self.ilfd_phase += f_ilfd * duration
        self.settle_samples(stop)
        return True

    def settle_samples(self, t):
        """lock_det's samples up to t, during which the detector held its state."""
        while self.samples and self.samples[0][0] <= t:
            when, kind = self.samples.pop(0)
            if self.state == kind and when >= self.state_since:
                self.flagged = True

    def relax(self, duration):
        # preset ties vcp and the C1 node to vref; vctrl follows through R3 far faster
        if self.settled:
            return
        factor = math.exp(-duration / self.setup.preset_tau_s)
        vref = self.setup.vref_v
        nodes = [vref + (v - vref) * factor for v in self.filter.voltages(self.modes)]
        if max(abs(v - vref) for v in nodes) < 1e-9:
            nodes = [vref] * 3
            self.settled = True
        self.modes = self.filter.modes(nodes)

    def check_lock(self, t):
        if not self.controls.pd_n:
            self.locked = False
            return
        if t < self.relock_until:
            return
        drift = self.scenario.drift(t)
        if drift == 0.0:
            # (f + 0) / f is exactly 1
            code = self.controls.offset
            locks = self.undrifted.get(code)
            if locks is None:
                locks = self.undrifted[code] = self.ilfd.locks(code, 1.0)
        else:
            nominal = self.band_frequency(self.vctrl)
            locks = self.ilfd.locks(self.controls.offset, (nominal + drift) / nominal)
        if locks and not self.locked:
            self.locked = True
        elif not locks:
            self.locked = False

    def current(self):
        if self.state == IDLE or self.scenario.dead_pump:
            return 0.0
        return self.state * self.pulse_current

    def integrate(self, t0, t1):
        """Advance the filter and the phases from t0 to t1 under the present pump
        current; stops at an fb edge inside and returns its time."""
        duration = t1 - t0
        current = self.current()
        preset = self.controls.preset
        network = self.filter
        modes = self.modes
        if preset:
            modes_mid, modes_end = modes, modes
        else:
            modes_mid, modes_end = network.advance_halves(modes, duration, current)
        row = network.to_nodes[2]
        v0 = row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]
        v_mid = row[0] * modes_mid[0] + row[1] * modes_mid[1] + row[2] * modes_mid[2]
        v_end = row[0] * modes_end[0] + row[1] * modes_end[1] + row[2] * modes_end[2]
        band0, band_mid, band1 = self.band_frequencies((v0, v_mid, v_end))
        drift = self.scenario.drift
        f0 = band0 + drift(t0)
        f_mid = band_mid + drift(t0 + duration / 2.0)
        f1 = band1 + drift(t1)
        vco_step = duration / 6.0 * (f0 + 4.0 * f_mid + f1)
        if self.locked:
            ilfd_step = vco_step / 2.0
        else:
            ratio = self.ilfd.ratio(self.controls.offset)
            ilfd_step = duration / 6.0 * (ratio * band0 / 2.0 + 4.0 * (ratio * band_mid / 2.0) + ratio * band1 / 2.0)

        if self.next_fb is not None and self.ilfd_phase + ilfd_step >= self.next_fb:
            fraction = (self.next_fb - self.ilfd_phase) / ilfd_step
            inside = max(duration * fraction, 0.0)
            if not preset:
                self.modes = self.filter.advance(self.modes, inside, current)
            self.vco_phase += vco_step * fraction
            self.ilfd_phase = self.next_fb
            self.time = t0 + inside
            if self.state != IDLE:
                self.pulse_duration += inside
            return t0 + inside

        self.modes = modes_end
        self.vco_phase += vco_step
        self.ilfd_phase += ilfd_step
        self.time = t1
        if self.state != IDLE:
            self.pulse_duration += duration
        return None

    # detector

    def start_pulse(self, t, kind):
        self.settle_samples(t)
        self.state = kind
        self.state_since = t
        self.pulse_start = t
        self.pulse_duration = 0.0
        vcp = self.vcp
        self.pulse_vcp = vcp
        self.pulse_current = 0.0 if self.scenario.dead_pump else self.pump.current(vcp, self.controls.icp)

    def end_pulse(self, error):
        if not self.scenario.dead_pump:
            charge = self.pump.charge(error - self.scenario.detector_offset_s, self.pulse_vcp, self.controls.icp)
            delivered = self.state * self.pulse_current * self.pulse_duration
            self.modes = self.filter.impulse(self.modes, charge - delivered)
        self.errors.append((self.pulse_start, error))
        self.settle_samples(self.pulse_start + abs(error))
        self.state = IDLE
        self.state_since = self.pulse_start + abs(error)

    def ref_edge(self, t):
        if self.controls.preset:
            return
        self.samples.append((t + self.setup.lock_det_s, UP))
        self.samples.sort()
        if self.state == DOWN:
            self.end_pulse(-(t - self.pulse_start))
        elif self.state == UP:
            self.slips.append(t)
        else:
            self.start_pulse(t, UP)

    def divider_edge(self, t):
        """The ILFD edge that turns fb on; fb follows the chain's delay later."""
        self.next_fb += TSPC_RATIO
        jitter = self.random.gauss(0.0, self.scenario.jitter_s) if self.scenario.jitter_s else 0.0
        self.fb_pending.append(t + DIVIDER_DELAY_S + jitter)

    def fb_edge(self, edge, changes):
        self.fb_half ^= 1
        changes.append((edge + FB_HALF_DELAY_S, self.fb_half))
        if self.controls.preset:
            return
        self.samples.append((edge + self.setup.lock_det_s, DOWN))
        self.samples.sort()
        if self.state == UP:
            self.end_pulse(edge - self.pulse_start)
        elif self.state == DOWN:
            self.slips.append(edge)
        else:
            self.start_pulse(edge, DOWN)


# plant files

def read_vco_table(path):
    """Tuning curves from the vco bench's table: "band vctrl_v freq_hz" lines,
    every band 0 to 15 on one rising list of control voltages."""
    from model.vco import TuningCurve

    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None
    points = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 3:
                raise ValueError
            band, vctrl, freq = int(words[0]), float(words[1]), float(words[2])
        except ValueError:
            raise ModelError(f"{path} line {number} is not \"band vctrl_v freq_hz\": {line.strip()}") from None
        if not (0 <= band <= 15 and math.isfinite(vctrl) and math.isfinite(freq) and freq > 0.0):
            raise ModelError(f"{path} line {number} holds band {band} at {vctrl:g} V and {freq:g} Hz")
        points.setdefault(band, []).append((vctrl, freq))
    missing = [band for band in range(16) if band not in points]
    if missing:
        raise ModelError(f"{path} has no points for band {', '.join(map(str, missing))}")
    curves = {}
    first = None
    for band in range(16):
        vctrl = [v for v, _ in points[band]]
        freq = [f for _, f in points[band]]
        if any(b <= a for a, b in zip(vctrl, vctrl[1:])) or any(b <= a for a, b in zip(freq, freq[1:])):
            raise ModelError(f"{path}: band {band} does not rise in vctrl and frequency")
        if first is None:
            first = vctrl
        elif vctrl != first:
            raise ModelError(f"{path}: band {band} is on other control voltages than band 0")
        curves[band] = TuningCurve(vctrl, freq)
    return curves


def estimated_frequency(probed, band):
    """f at vref of a band that the search did not probe, linear in the band code
    between the probed bands around it, or beyond the two nearest at an end."""
    known = sorted(probed)
    if len(known) < 2:
        raise ModelError("the band search probed fewer than two bands")
    below = [b for b in known if b < band]
    above = [b for b in known if b > band]
    if below and above:
        a, b = below[-1], above[0]
    elif below:
        a, b = below[-2:]
    else:
        a, b = above[:2]
    return probed[a] + (probed[b] - probed[a]) * (band - a) / (b - a)


def filled_curves(plant, vref=VREF_V):
    """Every band's curve: a measured band its own, any other the nearest measured
    band's shape moved to its frequency at vref from the band search."""
    if plant.search_hz is None:
        raise ModelError("the plant file holds no band search (search.freq_hz), which the cold start needs")
    measured = sorted(plant.bands)
    curves = {}
    for band in range(16):
        if band in plant.bands:
            curves[band] = plant.bands[band]
            continue
        target = plant.search_hz[band] if band in plant.search_hz else estimated_frequency(plant.search_hz, band)
        nearest = min(measured, key=lambda other: (abs(other - band), other))
        base = plant.bands[nearest]
        curves[band] = ShiftedCurve(base, target - base.frequency(vref))
    return curves


def plant_ilfd(plant):
    ilfd = plant.ilfd
    if ilfd.plateau_low is None:
        raise ModelError("the plant file holds no ilfd plateau (ilfd.plateau_low, plateau_high), which the cold start needs")
    return Ilfd.from_plateau(ilfd.lock_low_hz, ilfd.lock_high_hz, ilfd.plateau_low, ilfd.plateau_high)


def load_setup(plant_path, fref_hz, vco_table=None, ilfd=None, preset_tau_s=PRESET_TAU_S):
    from model import plant as plant_file

    if not (math.isfinite(fref_hz) and fref_hz > 0.0):
        raise ModelError(f"reference {fref_hz!r} Hz must be a positive number")
    plant = plant_file.load(plant_path)
    curves = read_vco_table(vco_table) if vco_table is not None else filled_curves(plant)
    if ilfd is None:
        ilfd = plant_ilfd(plant)
    setup = Setup(fref_hz, curves, plant.loop_filter, plant.pump, ilfd, preset_tau_s, corner=plant.corner)
    if plant.monitor is not None:
        setup.monitor_low_v = plant.monitor["low_v"]
        setup.monitor_high_v = plant.monitor["high_v"]
        setup.rail_v = plant.monitor["rail_v"]
    return setup
