# ----------------------------------------------------------------------------
# spectrum.py  harmonic distortion of a coherently sampled record
# ----------------------------------------------------------------------------
"""Harmonic distortion from a record that holds an integer number of periods.

The record is taken as it is, with no window, so it must be sampled uniformly
and span exactly the stated number of periods of the fundamental. Either
layout of such a record is accepted: N samples that end one step short of the
last period's end, or N + 1 samples whose last one falls on it (as ngspice's
linearize writes them), in which case the last sample is dropped. Any other
record raises ValueError, as does a missing or non-finite value.
"""

import math

import numpy as np

# relative to the sample step
_STEP_TOLERANCE = 1e-6
_SPAN_TOLERANCE = 1e-3


def thd_dbc(t, v, f0, cycles, highest=10):
    """THD of v in dBc, harmonics 2 to highest over the fundamental f0."""
    t = _series("time", t)
    v = _series("signal", v)
    if v.size != t.size:
        raise ValueError(f"signal has {v.size} points, time has {t.size}")
    f0 = _positive("f0", f0)
    cycles = _count("cycles", cycles)
    highest = _count("highest", highest)
    if highest < 2:
        raise ValueError("highest must be at least 2")
    if t.size < 3:
        raise ValueError("the record needs at least three points")

    # Uniform sampling
    steps = np.diff(t)
    step = (t[-1] - t[0]) / (t.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > _STEP_TOLERANCE * step:
        raise ValueError("time is not uniformly sampled")

    # Whole periods in the record
    duration = cycles / f0
    span = t[-1] - t[0]
    if abs(span - duration) <= _SPAN_TOLERANCE * step:
        v = v[:-1]
    elif abs(span + step - duration) > _SPAN_TOLERANCE * step:
        raise ValueError(f"the record spans {span * f0:.6g} periods of {f0:g} Hz "
                         f"from its first to its last sample, not {cycles}")
    if highest * cycles >= v.size / 2:
        raise ValueError(f"{v.size} samples cannot hold harmonic {highest} "
                         "below the Nyquist frequency")

    # Harmonic bins
    spectrum = np.abs(np.fft.rfft(v))
    fundamental = spectrum[cycles]
    if fundamental <= 1e-9 * np.max(spectrum):
        raise ValueError("the record holds no fundamental")
    harmonics = spectrum[cycles * np.arange(2, highest + 1)]
    power = np.sum(harmonics ** 2)
    if power == 0:
        return -math.inf
    return float(10.0 * np.log10(power / fundamental ** 2))


# ----------------------------------------------------------------------------
# Input checks
# ============================================================================

def _series(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if np.iscomplexobj(array):
        raise ValueError(f"{name} must be real")
    try:
        array = array.astype(float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive")
    return value


def _count(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a positive integer")
    number = _positive(name, value)
    if number != int(number):
        raise ValueError(f"{name} must be a positive integer, not {value}")
    return int(number)
