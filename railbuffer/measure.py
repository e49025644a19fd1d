# ----------------------------------------------------------------------------
# measure.py  bench measurements on simulated or tester waveforms
# ----------------------------------------------------------------------------
"""Measurements for the buffer benches.

Every function checks its input and raises ValueError when a waveform is
missing, empty, non-finite or has a time axis that does not increase, and when
the quantity asked for is not defined by the record.  No function returns a
default value in place of a measurement.
"""

import numpy as np


# ----------------------------------------------------------------------------
# Input checks
# ============================================================================

def _series(name, values, complex_ok=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if np.iscomplexobj(array) and not complex_ok:
        raise ValueError(f"{name} must be real")
    try:
        array = array.astype(complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _time(t):
    t = _series("time", t)
    if t.size < 2:
        raise ValueError("time needs at least two points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase strictly")
    return t


def _signal(name, values, t):
    values = _series(name, values)
    if values.size != t.size:
        raise ValueError(f"{name} has {values.size} points, time has {t.size}")
    return values


def _scalar(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be finite{' and positive' if positive else ''}")
    return value


# ----------------------------------------------------------------------------
# Waveform helpers
# ============================================================================

def _crossings(t, v, level, rising):
    if rising:
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _window(t, v, start, stop):
    """Samples between start and stop, with both ends interpolated."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def _time_mean(t, v, start, stop):
    times, values = _window(t, v, start, stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return area / (stop - start)


def _last_exit(times, deviation, band):
    """Last instant at which |deviation| leaves the band for good.

    Returns None when the deviation never leaves the band and the last time
    when it is still outside at the end of the window.
    """
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == times.size - 1:
        return times[-1]
    edge = np.copysign(band, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last])


def _plateau_end(t, v, start, stop, band):
    """Last instant before stop at which v still sits on its plateau."""
    inside = (t > start) & (t < stop)
    level = np.median(v[inside])
    near = np.nonzero(inside & (np.abs(v - level) <= band))[0]
    if near.size == 0:
        raise ValueError("vin has no plateau between its edges")
    return float(t[near[-1]])


# ----------------------------------------------------------------------------
# Crossing and step settling
# ============================================================================

def crossing_time(t, v, level, rising=True):
    """First instant v crosses level in the given direction, interpolated."""
    t = _time(t)
    v = _signal("signal", v, t)
    level = _scalar("level", level)
    found = _crossings(t, v, level, rising)
    if found.size == 0:
        direction = "rises" if rising else "falls"
        raise ValueError(f"signal never {direction} through {level:g}")
    return float(found[0])


def step_settling(t, vin, vout, tol=1e-3):
    """Settling times (rise_s, fall_s) of vout after the two steps of vin.

    Each edge is timed from the instant vin crosses its 50% level, and the
    record of that edge ends where vin leaves its plateau for the next edge,
    or at the end of the record. The output starts to follow a real edge
    before the input reaches 50%, so that part must stay out of the window.
    """
    t = _time(t)
    vin = _signal("vin", vin, t)
    vout = _signal("vout", vout, t)
    tol = _scalar("tol", tol, positive=True)

    middle = 0.5 * (vin.min() + vin.max())
    rises = _crossings(t, vin, middle, rising=True)
    falls = _crossings(t, vin, middle, rising=False)
    if rises.size != 1 or falls.size != 1:
        raise ValueError(f"vin has {rises.size} rising and {falls.size} falling "
                         "edges, one of each expected")

    edges = sorted([(rises[0], "rise"), (falls[0], "fall")])
    stops = [_plateau_end(t, vin, edges[0][0], edges[1][0], tol), t[-1]]
    settle = {}
    for (start, kind), stop in zip(edges, stops):
        span = stop - start
        final = _time_mean(t, vout, stop - 0.02 * span, stop)
        times, values = _window(t, vout, start, stop)
        leave = _last_exit(times, values - final, tol)
        if leave is None:
            settle[kind] = 0.0
            continue
        if leave > stop - 0.05 * span:
            raise ValueError(f"{kind} edge: output still outside {tol:g} of its "
                             "final value in the last 5% of the record")
        settle[kind] = float(leave - start)
    return settle["rise"], settle["fall"]


# ----------------------------------------------------------------------------
# Loop gain
# ============================================================================

def tian_loop_gain(vx1, ix1, vx2, ix2):
    """Loop gain from the two injection runs of Tian's method.

    Run 1 drives the series source Vi at 1 and run 2 the shunt source Ii at 1.
    vx is the voltage at node x (the Vi + terminal, where Ii injects) and ix the
    current through Vi from + to -.  A negative-feedback loop returns T with a
    phase near 0 degrees at low frequency.
    """
    vx1 = _series("vx1", vx1, complex_ok=True)
    runs = [vx1] + [_series(name, values, complex_ok=True)
                    for name, values in (("ix1", ix1), ("vx2", vx2), ("ix2", ix2))]
    if any(run.size != vx1.size for run in runs):
        raise ValueError("the four probe vectors differ in length")

    vx1, ix1, vx2, ix2 = runs
    probe = vx1 + ix2 + 2.0 * (ix1 * vx2 - vx1 * ix2)
    if np.any(probe == 1.0):
        raise ValueError("loop gain is unbounded at some frequency")
    return probe / (1.0 - probe)


def _loop_series(f, T):
    """Frequency and loop gain checked for a crossover search."""
    f = _series("frequency", f)
    if f.size < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequency must be positive and increase strictly")
    T = _series("loop gain", T, complex_ok=True)
    if T.size != f.size:
        raise ValueError(f"loop gain has {T.size} points, frequency has {f.size}")
    return f, T


def crossover(f, T):
    """Unity-gain frequency and phase margin (ugb_hz, pm_deg) of loop gain T."""
    f, T = _loop_series(f, T)

    magnitude = np.abs(T)
    if magnitude[0] < 1.0:
        raise ValueError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, below 1")
    falls = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if falls.size == 0:
        raise ValueError("|T| never falls below 1")
    index = falls[0]
    if magnitude[index + 1] == 0:
        raise ValueError("|T| drops to zero at the crossover")

    # log |T| against log f is near linear between points
    gain = np.log(magnitude[index:index + 2])
    fraction = gain[0] / (gain[0] - gain[1])
    log_f = np.log(f[index:index + 2])
    ugb = np.exp(log_f[0] + fraction * (log_f[1] - log_f[0]))

    phase = np.degrees(np.unwrap(np.angle(T)))
    at_ugb = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(ugb), float(180.0 + at_ugb)


def gain_margin(f, T):
    """Phase crossover and gain margin (f180_hz, gm_db) of loop gain T.

    The phase crossover is the first frequency at which the unwrapped phase
    falls through -180 degrees, and the margin is -20 log10 |T| there.
    """
    f, T = _loop_series(f, T)
    if np.any(T == 0):
        raise ValueError("loop gain is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(T)))
    falls = np.nonzero((phase[:-1] > -180.0) & (phase[1:] <= -180.0))[0]
    if falls.size == 0:
        raise ValueError("the phase never falls through -180 degrees")
    index = falls[0]

    fraction = (phase[index] + 180.0) / (phase[index] - phase[index + 1])
    log_f = np.log(f[index:index + 2])
    f180 = np.exp(log_f[0] + fraction * (log_f[1] - log_f[0]))
    gain = np.log10(np.abs(T[index:index + 2]))
    at_f180 = gain[0] + fraction * (gain[1] - gain[0])
    return float(f180), float(-20.0 * at_f180)


# ----------------------------------------------------------------------------
# Start-up settling
# ============================================================================

def startup_settling(t, vdd, currents, level=1.62, share=0.1, floor=10e-9):
    """Start-up settling (settle_s, worst_name, count) of the branch currents.

    Time runs from the first rise of vdd through level.  A branch is a current
    whose final magnitude is at least floor, and it has settled once it stays
    within share x |final| of its final value.  worst_name is None when every
    branch is inside from the start.
    """
    t = _time(t)
    vdd = _signal("vdd", vdd, t)
    level = _scalar("level", level)
    share = _scalar("share", share, positive=True)
    floor = _scalar("floor", floor, positive=True)
    if not currents:
        raise ValueError("no currents given")

    crossing = _crossings(t, vdd, level, rising=True)
    if crossing.size == 0:
        raise ValueError(f"vdd never rises through {level:g} V")
    start = crossing[0]

    span = t[-1] - t[0]
    branches = {}
    for name, values in currents.items():
        values = _signal(name, values, t)
        final = final_value(t, values)
        if abs(final) >= floor:
            branches[name] = (values, final)
    if not branches:
        raise ValueError(f"no current reaches the {floor:g} A floor")

    worst_name, worst_leave = None, start
    for name in sorted(branches):
        values, final = branches[name]
        times, window = _window(t, values, start, t[-1])
        leave = _last_exit(times, window - final, share * abs(final))
        if leave is None:
            continue
        if leave > t[-1] - 0.02 * span:
            raise ValueError(f"{name} still outside {share:g} of its final value "
                             "in the last 2% of the record")
        if leave > worst_leave:
            worst_name, worst_leave = name, leave
    return float(worst_leave - start), worst_name, len(branches)


def final_value(t, values, share=0.01):
    """Time mean of values over the last share of the record.

    Trapezoidal integration can leave a capacitor current alternating in sign
    from one step to the next once the step is constant, so an end value is
    taken as a mean and never at a single point.
    """
    t = _time(t)
    values = _signal("signal", values, t)
    share = _scalar("share", share, positive=True)
    if share > 1:
        raise ValueError(f"share {share:g} exceeds the record")
    return float(_time_mean(t, values, t[-1] - share * (t[-1] - t[0]), t[-1]))


def end_current_error(end, idle):
    """Supply current at the end of a ramp less the idle one, over the idle one.

    Both keep the sign of the source current, so a reversed current reads far
    below -1 instead of passing as an equal magnitude.
    """
    end = _scalar("end current", end)
    idle = _scalar("idle current", idle)
    if idle == 0:
        raise ValueError("idle current is zero")
    return (end - idle) / idle


def changed_branches(end, idle, floor=10e-9):
    """Names counted as branches in one state and not the other, sorted.

    end and idle map the same current names to their values, and a current
    counts as a branch where its magnitude is at least floor, as in
    startup_settling.
    """
    floor = _scalar("floor", floor, positive=True)
    if not end or not idle:
        raise ValueError("no currents given")
    if set(end) != set(idle):
        missing = sorted(set(end) ^ set(idle))
        raise ValueError(f"currents in one state only: {', '.join(missing[:5])}")
    changed = []
    for name in sorted(end):
        at_end = abs(_scalar(f"{name} at the end", end[name])) >= floor
        at_idle = abs(_scalar(f"{name} at idle", idle[name])) >= floor
        if at_end != at_idle:
            changed.append(name)
    return changed


# ----------------------------------------------------------------------------
# Saturation margins
# ============================================================================

def value_at(t, v, instant):
    """v at one instant inside the record, linearly interpolated."""
    t = _time(t)
    v = _signal("signal", v, t)
    instant = _scalar("instant", instant)
    if not t[0] <= instant <= t[-1]:
        raise ValueError(f"instant {instant:g} s lies outside the record")
    return float(np.interp(instant, t, v))


def least_saturation_margin(devices):
    """(margin_v, name) of the device with the least Vds - Vdsat.

    devices maps a name to (vds, vdsat), both as magnitudes, as ngspice gives
    them for either polarity.
    """
    if not devices:
        raise ValueError("no devices given")
    worst = None
    for name in sorted(devices):
        vds, vdsat = devices[name]
        vds = _scalar(f"{name} vds", vds)
        vdsat = _scalar(f"{name} vdsat", vdsat)
        margin = vds - vdsat
        if worst is None or margin < worst[0]:
            worst = (margin, name)
    return worst
