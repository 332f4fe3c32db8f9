import math

from model import ModelError


def half_range_hz(lock_low_hz, lock_high_hz):
    """Output-referred lock half-range: a quarter of the input lock range."""
    return (lock_high_hz - lock_low_hz) / 4.0


def detuning_hz(input_hz, lock_low_hz, lock_high_hz):
    """Output-referred distance of the injected frequency from the lock centre."""
    return (input_hz - (lock_low_hz + lock_high_hz) / 2.0) / 2.0


def lock_angle(input_hz, lock_low_hz, lock_high_hz):
    """phi, with sin(phi) the detuning over the half-range."""
    half = half_range_hz(lock_low_hz, lock_high_hz)
    detuning = detuning_hz(input_hz, lock_low_hz, lock_high_hz)
    if half <= 0.0 or abs(detuning) >= half:
        raise ModelError(
            f"ilfd: the detuning of {detuning / 1e6:.2f} MHz is not inside the half-range of "
            f"{half / 1e6:.2f} MHz, so the ILFD is not locked at {input_hz / 1e9:.4f} GHz"
        )
    return math.asin(detuning / half)


def corner_hz(input_hz, lock_low_hz, lock_high_hz):
    """Corner of the first-order low-pass that the locked ILFD puts on the
    halved VCO phase: the half-range times cos(phi)."""
    phi = lock_angle(input_hz, lock_low_hz, lock_high_hz)
    return half_range_hz(lock_low_hz, lock_high_hz) * math.cos(phi)
