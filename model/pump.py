import numpy as np

from model import ModelError


class ChargePump:
    """Net charge into vcp in one reference cycle against the phase error (fb
    edge minus ref edge), as swept at one pump code.

    Beyond the swept phases the pulse only widens, so the charge goes on at
    the output current at that vcp. Another code scales the whole charge by
    its current over the swept code's. Outside the swept vcp every table holds
    its end value.
    """

    def __init__(self, code, vcp_v, phase_s, charge_c, codes, current_a):
        self.code = code
        self.vcp = np.asarray(vcp_v, dtype=float)
        self.phase = np.asarray(phase_s, dtype=float)
        self.charge_table = np.asarray(charge_c, dtype=float).reshape(len(self.vcp), len(self.phase))
        self.codes = list(codes)
        self.current_table = np.asarray(current_a, dtype=float).reshape(len(self.codes), len(self.vcp))

    def current(self, vcp, code):
        """Output current (A), the mean of up and down, at a code and vcp."""
        if code not in self.codes:
            raise ModelError(f"pump code {code} is not among the measured codes {self.codes}")
        return float(np.interp(vcp, self.vcp, self.current_table[self.codes.index(code)]))

    def charge_row(self, vcp, code):
        """Charge at each swept phase for this vcp and code."""
        row = np.array([np.interp(vcp, self.vcp, column) for column in self.charge_table.T])
        return row * (self.current(vcp, code) / self.current(vcp, self.code))

    def charge(self, error_s, vcp, code):
        row = self.charge_row(vcp, code)
        if error_s > self.phase[-1]:
            return float(row[-1] + self.current(vcp, code) * (error_s - self.phase[-1]))
        if error_s < self.phase[0]:
            return float(row[0] + self.current(vcp, code) * (error_s - self.phase[0]))
        return float(np.interp(error_s, self.phase, row))

    def zero_crossing(self, vcp, code):
        """Zero-charge phase and the small-signal slope dQ/dphase (A) there, from
        the swept segment on which the charge changes sign."""
        row = self.charge_row(vcp, code)
        for i in range(len(row) - 1):
            if row[i] <= 0.0 < row[i + 1]:
                slope = (row[i + 1] - row[i]) / (self.phase[i + 1] - self.phase[i])
                return float(self.phase[i] - row[i] / slope), float(slope)
        raise ModelError(
            f"pump.charge_c: the charge does not rise through zero between "
            f"{self.phase[0] * 1e12:g} and {self.phase[-1] * 1e12:g} ps at vcp {vcp:.3f} V"
        )

    def slope(self, vcp, code):
        return self.zero_crossing(vcp, code)[1]
