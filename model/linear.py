import math

import numpy as np
from scipy.optimize import brentq

from model import ModelError
from model.divider import Divider
from model.sampling import reference_period, sampling_delay


class OpenLoop:
    """Linear open loop from the detector's phase error back to the fb phase.

    T(s) = slope K Zt(s) / (N s) * 1 / (1 + s / wp) * exp(-s (Tref / 2 + tdiv))

    slope is the pump's charge slope dQ/dphase (A), which with 2 pi rad a cycle
    gives slope / (2 pi) A/rad; K is the local VCO gain (Hz/V), 2 pi K rad/s/V;
    the two 2 pi cancel. wp is the ILFD corner (None leaves it out) and the
    delay is the sampling delay plus the divider's own. Frequencies are carried
    normalised to the reference period, s' = s Tref, to keep the polynomials in
    range.
    """

    def __init__(self, gain, loop_filter, fref_hz, divider=None, ilfd_corner_hz=None, sampled=True):
        self.gain = gain
        self.loop_filter = loop_filter
        self.fref_hz = fref_hz
        self.divider = divider if divider is not None else Divider(32)
        self.ilfd_corner_hz = ilfd_corner_hz
        self.period = reference_period(fref_hz)
        self.sampling_delay = sampling_delay(fref_hz) if sampled else 0.0
        self.delay = self.sampling_delay + self.divider.delay_s

        self.impedance = loop_filter.polynomials(self.period)
        vco = (np.array([gain * self.period / self.divider.ratio]), np.array([1.0, 0.0]))
        if ilfd_corner_hz is None:
            ilfd = (np.array([1.0]), np.array([1.0]))
        else:
            ilfd = (np.array([1.0]), np.array([1.0 / (2.0 * math.pi * ilfd_corner_hz * self.period), 1.0]))
        parts = (self.impedance, vco, ilfd)
        self.numerator = np.polymul(np.polymul(parts[0][0], parts[1][0]), parts[2][0])
        self.denominator = np.polymul(np.polymul(parts[0][1], parts[1][1]), parts[2][1])

    def normalised(self, frequency_hz):
        return 2j * math.pi * frequency_hz * self.period

    def rational(self, s):
        return np.polyval(self.numerator, s) / np.polyval(self.denominator, s)

    def magnitude(self, frequency_hz):
        return abs(self.rational(self.normalised(frequency_hz)))

    def phase_deg(self, frequency_hz):
        """Sum of the blocks' phases, so that nothing wraps."""
        s = self.normalised(frequency_hz)
        numerator, denominator = self.impedance
        filter_phase = math.degrees(np.angle(np.polyval(numerator, s) / np.polyval(denominator, s)))
        return filter_phase - 90.0 - self.ilfd_lag_deg(frequency_hz) - self.delay_lag_deg(frequency_hz)

    def ilfd_lag_deg(self, frequency_hz):
        if self.ilfd_corner_hz is None:
            return 0.0
        return math.degrees(math.atan(frequency_hz / self.ilfd_corner_hz))

    def delay_lag_deg(self, frequency_hz):
        return 360.0 * frequency_hz * self.delay

    def unity_gain_hz(self):
        low, high = 1.0, 100.0 * self.fref_hz
        if not (self.magnitude(low) > 1.0 > self.magnitude(high)):
            raise ModelError("the open loop does not cross unity gain between 1 Hz and 100 fref")
        crossing = brentq(
            lambda x: math.log(self.magnitude(math.exp(x))), math.log(low), math.log(high), xtol=1e-12
        )
        return math.exp(crossing)

    def margin(self):
        """Phase margin (degrees) and unity-gain frequency (Hz)."""
        crossing = self.unity_gain_hz()
        return 180.0 + self.phase_deg(crossing), crossing

    def error_response(self, cycles, pade_order=8):
        """Detector's phase error at each reference edge after a unit phase step,
        from the closed loop 1 / (1 + T) with the delay in a Pade form."""
        # control takes seconds to load, and figures and step never need it
        import control

        loop = control.tf(self.numerator, self.denominator)
        delay = self.delay / self.period
        if delay > 0.0:
            numerator, denominator = control.pade(delay, pade_order)
            loop = loop * control.tf(numerator, denominator)
        sensitivity = control.feedback(control.tf([1.0], [1.0]), loop)
        times = np.arange(cycles, dtype=float)
        response = control.step_response(sensitivity, T=times)
        return np.asarray(response.outputs, dtype=float).reshape(-1)

    def sampled_error_response(self, cycles):
        """The same loop taken edge by edge, with no sampling delay: the error at
        each edge delivers its charge at once, so after a unit step

            e_k = 1 - sum over j < k of p(k - j - tdiv) e_j

        where p is the impulse response of T's rational part, in reference periods."""
        import control
        from scipy.linalg import expm

        shift = self.divider.delay_s / self.period
        if not 0.0 <= shift < 1.0:
            raise ModelError("the divider delay must be under one reference period")
        system = control.ss(control.tf(self.numerator, self.denominator))
        period_map = expm(system.A)
        state = expm(system.A * (1.0 - shift)) @ system.B
        impulse = np.zeros(cycles)
        for n in range(1, cycles):
            impulse[n] = (system.C @ state).item()
            state = period_map @ state

        errors = np.ones(cycles)
        for k in range(1, cycles):
            errors[k] = 1.0 - float(np.dot(impulse[k:0:-1], errors[:k]))
        return errors
