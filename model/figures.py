from dataclasses import dataclass

import numpy as np

from model import ilfd
from model.divider import Divider
from model.linear import OpenLoop
from model.plant import SWEEP_HIGH_V, SWEEP_LOW_V
from model.vco import spur_dbc

SWEEP_STEP_V = 0.1


@dataclass(frozen=True)
class LoopPoint:
    band: int
    vctrl_v: float
    code: int
    slope_a: float
    gain_hz_v: float
    margin_deg: float
    unity_gain_hz: float

    @property
    def loop_gain(self):
        return self.slope_a * self.gain_hz_v


def sweep_voltages():
    count = int(round((SWEEP_HIGH_V - SWEEP_LOW_V) / SWEEP_STEP_V)) + 1
    return [round(SWEEP_LOW_V + i * SWEEP_STEP_V, 6) for i in range(count)]


def ilfd_corner_hz(plant):
    measured = plant.ilfd
    return ilfd.corner_hz(measured.input_hz, measured.lock_low_hz, measured.lock_high_hz)


def loop_point(plant, band, vctrl, code=None, divider_delay_s=0.0, corner_hz=None):
    code = plant.icp_table[band] if code is None else code
    slope = plant.pump.slope(vctrl, code)
    gain = plant.bands[band].gain(vctrl)
    corner_hz = ilfd_corner_hz(plant) if corner_hz is None else corner_hz
    divider = Divider(plant.divide, divider_delay_s)
    loop = OpenLoop(slope * gain, plant.loop_filter, plant.fref_hz, divider, corner_hz)
    margin, crossing = loop.margin()
    return LoopPoint(band, vctrl, code, slope, gain, margin, crossing)


def worst(points):
    """The point with the least phase margin; the first of equals."""
    if not points:
        raise ValueError("no loop points to judge")
    least = points[0]
    for point in points[1:]:
        if point.margin_deg < least.margin_deg:
            least = point
    return least


def gain_spread(points):
    gains = np.array([point.loop_gain for point in points])
    return float(gains.max() / gains.min())


def figures(plant, divider_delay_s=0.0):
    corner_hz = ilfd_corner_hz(plant)
    points = [
        loop_point(plant, band, vctrl, divider_delay_s=divider_delay_s, corner_hz=corner_hz)
        for band in plant.bands
        for vctrl in sweep_voltages()
    ]
    least = worst(points)
    nominal = loop_point(
        plant, plant.operating_band, plant.operating_vctrl_v,
        divider_delay_s=divider_delay_s, corner_hz=corner_hz,
    )
    ripple_gain = plant.bands[plant.operating_band].gain(plant.ripple_vctrl_v)
    return [
        ("pm_deg", f"{least.margin_deg:.2f}"),
        ("pm_band", f"{least.band}"),
        ("pm_vctrl_v", f"{least.vctrl_v:.2f}"),
        ("bandwidth_mhz", f"{nominal.unity_gain_hz / 1e6:.3f}"),
        ("pm_nominal_deg", f"{nominal.margin_deg:.2f}"),
        ("gain_spread", f"{gain_spread(points):.3f}"),
        ("spur_dbc", f"{spur_dbc(ripple_gain, plant.ripple_fundamental_v, plant.fref_hz):.2f}"),
        ("ilfd_corner_mhz", f"{corner_hz / 1e6:.2f}"),
    ]
