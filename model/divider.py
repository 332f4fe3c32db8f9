from dataclasses import dataclass


@dataclass(frozen=True)
class Divider:
    """Feedback divider behind the ILFD: the ILFD halves, the TSPC chain divides
    by ratio / 2. The delay is that of the chain from the ILFD output to fb."""

    ratio: int
    delay_s: float = 0.0

    @property
    def tspc_ratio(self):
        return self.ratio // 2

    def fb_phase(self, time_s, ilfd_excess_cycles, reference_period_s):
        """Divided phase in reference cycles: the nominal ramp plus the ILFD's
        excess phase over the TSPC ratio."""
        return time_s / reference_period_s + ilfd_excess_cycles / self.tspc_ratio
