import bisect
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from model import ModelError

# bump u^2 (1 - u^2)^2 on an interval, u from -1 to 1 across it, and its integral from -1
BUMP_AREA = 16.0 / 105.0


def bump(u):
    return u * u * (1.0 - u * u) ** 2


def bump_integral(u):
    return u**3 / 3.0 - 2.0 * u**5 / 5.0 + u**7 / 7.0 + 8.0 / 105.0


class TuningCurve:
    """VCO frequency of one band against vctrl, through the measured points.

    The local gain K(v) is a PCHIP through the secants at the interval
    midpoints plus a bump a_i u^2 (1 - u^2)^2 on each interval, which is zero at
    the midpoint and zero with its slope at both ends. a_i makes K integrate to
    the measured rise, so the frequency passes through every point and its
    slope at each midpoint is the secant there. Outside the points K holds its
    end value.
    """

    def __init__(self, vctrl_v, freq_hz):
        self.vctrl = np.asarray(vctrl_v, dtype=float)
        self.freq = np.asarray(freq_hz, dtype=float)
        if self.vctrl.size < 3 or self.vctrl.size != self.freq.size:
            raise ModelError("a tuning curve needs three or more points")
        self.width = np.diff(self.vctrl)
        self.middle = self.vctrl[:-1] + self.width / 2.0
        self.secant = np.diff(self.freq) / self.width

        self.gain_base = PchipInterpolator(self.middle, self.secant, extrapolate=True)
        self.rise_base = self.gain_base.antiderivative()
        base_rise = self.rise_base(self.vctrl[1:]) - self.rise_base(self.vctrl[:-1])
        self.bump_height = (np.diff(self.freq) - base_rise) / (self.width / 2.0 * BUMP_AREA)

        self.low = float(self.vctrl[0])
        self.high = float(self.vctrl[-1])
        self.gain_low = float(self.gain_base(self.low))
        self.gain_high = float(self.gain_base(self.high))
        self.edges = list(self.vctrl)

    def interval(self, v):
        i = bisect.bisect_right(self.edges, v) - 1
        i = min(max(i, 0), len(self.width) - 1)
        u = (v - self.middle[i]) / (self.width[i] / 2.0)
        return i, u

    def gain(self, v):
        """Local gain dF/dv in Hz/V."""
        v = float(v)
        if v <= self.low:
            return self.gain_low
        if v >= self.high:
            return self.gain_high
        i, u = self.interval(v)
        return float(self.gain_base(v)) + self.bump_height[i] * bump(u)

    def frequency(self, v):
        v = float(v)
        if v <= self.low:
            return float(self.freq[0]) + self.gain_low * (v - self.low)
        if v >= self.high:
            return float(self.freq[-1]) + self.gain_high * (v - self.high)
        i, u = self.interval(v)
        return (
            float(self.freq[i])
            + float(self.rise_base(v) - self.rise_base(self.vctrl[i]))
            + self.bump_height[i] * self.width[i] / 2.0 * bump_integral(u)
        )


def spur_dbc(gain_hz_v, ripple_v, fref_hz):
    """Reference spur from narrowband FM: a ripple of peak A at fref moves the VCO
    by K A peak, and each sideband sits at K A / (2 fref) of the carrier."""
    return 20.0 * math.log10(gain_hz_v * ripple_v / (2.0 * fref_hz))
