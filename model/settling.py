import numpy as np

from model import ModelError

SPAN = 20
AGREE_S = 5e-12
BAND_S = 25e-12


def settled_value(errors, span=SPAN, agree=AGREE_S):
    """Mean of the last span cycles, or None when it is not within agree of the
    mean of the span cycles before."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * span:
        raise ModelError(f"a run of {errors.size} cycles is too short to judge settling ({2 * span} needed)")
    if not np.all(np.isfinite(errors)):
        raise ModelError("the phase errors hold a non-finite value")
    last = float(np.mean(errors[-span:]))
    before = float(np.mean(errors[-2 * span:-span]))
    if abs(last - before) >= agree:
        return None
    return last


def lock_cycles(errors, band=BAND_S):
    """First cycle from which every error stays within band of the settled
    value; one more than the run's length when it has not settled."""
    errors = np.asarray(errors, dtype=float)
    settled = settled_value(errors)
    if settled is None:
        return errors.size + 1
    outside = np.nonzero(np.abs(errors - settled) > band)[0]
    return int(outside[-1] + 1) if outside.size else 0
