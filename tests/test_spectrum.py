# ----------------------------------------------------------------------------
# test_spectrum.py  harmonic distortion against known records
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer.spectrum import thd_dbc  # noqa: E402

F0 = 1e3
CYCLES = 5
STEP = 1e-6
AMPLITUDE = 0.6


def record(harmonics, cycles=CYCLES, step=STEP, start=1e-3, closed=True):
    """Sine about 0.9 V with the given {order: amplitude} harmonics."""
    count = int(round(cycles / (F0 * step))) + (1 if closed else 0)
    t = start + step * np.arange(count)
    phase = 2 * math.pi * F0 * t
    v = 0.9 + AMPLITUDE * np.sin(phase)
    for order, amplitude in harmonics.items():
        v = v + amplitude * np.sin(order * phase + 0.3 * order)
    return t, v


def expected(harmonics):
    power = sum(amplitude ** 2 for order, amplitude in harmonics.items() if 2 <= order <= 10)
    return 10 * math.log10(power / AMPLITUDE ** 2)


# ----------------------------------------------------------------------------
# Known records
# ============================================================================

def test_known_thd():
    harmonics = {2: 6e-4, 3: 3e-4, 5: 1e-4}
    t, v = record(harmonics)
    assert thd_dbc(t, v, F0, CYCLES) == pytest.approx(expected(harmonics), abs=0.01)


def test_doubled_harmonics_read_6_db_higher():
    single = thd_dbc(*record({3: 3e-4}), F0, CYCLES)
    double = thd_dbc(*record({3: 6e-4}), F0, CYCLES)
    assert single == pytest.approx(20 * math.log10(3e-4 / AMPLITUDE), abs=0.01)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.01)


def test_both_record_layouts_agree():
    harmonics = {2: 2e-3, 4: 5e-4}
    closed = thd_dbc(*record(harmonics, closed=True), F0, CYCLES)
    open_ended = thd_dbc(*record(harmonics, closed=False), F0, CYCLES)
    assert closed == pytest.approx(open_ended, abs=1e-9)
    assert closed == pytest.approx(expected(harmonics), abs=0.01)


def test_tenth_harmonic_counted_and_eleventh_left_out():
    assert thd_dbc(*record({10: 6e-4}), F0, CYCLES) == pytest.approx(-60.0, abs=0.01)
    assert thd_dbc(*record({11: 6e-4}), F0, CYCLES) < -200


def test_pure_sine_reads_near_the_floor():
    assert thd_dbc(*record({}), F0, CYCLES) < -200


# ----------------------------------------------------------------------------
# Records that must fail
# ============================================================================

def garble(kind):
    t, v = record({2: 6e-4})
    if kind == "missing":
        return None, v, CYCLES
    if kind == "nan":
        v = v.copy()
        v[100] = np.nan
    elif kind == "text":
        v = v.astype(str)
        v[7] = "1.2.3"
    elif kind == "short":
        return t[:5], v[:5], CYCLES
    elif kind == "lengths":
        v = v[:-1]
    elif kind == "jitter":
        t = t.copy()
        t[500] += 0.3 * STEP
    elif kind == "half_period":
        t, v = record({2: 6e-4}, cycles=4.5)
    elif kind == "wrong_count":
        return t, v, CYCLES - 1
    elif kind == "fractional_count":
        return t, v, 4.5
    elif kind == "coarse":
        t, v = record({2: 6e-4}, step=1e-4)
    elif kind == "flat":
        v = np.full_like(t, 0.9)
    return t, v, CYCLES


@pytest.mark.parametrize("kind", ["missing", "nan", "text", "short", "lengths", "jitter",
                                  "half_period", "wrong_count", "fractional_count",
                                  "coarse", "flat"])
def test_garbled_record_fails(kind):
    t, v, cycles = garble(kind)
    with pytest.raises(ValueError):
        thd_dbc(t, v, F0, cycles)


@pytest.mark.parametrize("f0", [0, -1e3, math.nan, None, "1k"])
def test_bad_fundamental_fails(f0):
    t, v = record({2: 6e-4})
    with pytest.raises(ValueError):
        thd_dbc(t, v, f0, CYCLES)
