def reference_period(fref_hz):
    return 1.0 / fref_hz


def reference_edge(cycle, period_s):
    return cycle * period_s


def sampling_delay(fref_hz):
    """The linear loop takes the once-a-period detector as a delay of half a
    period."""
    return 0.5 / fref_hz
