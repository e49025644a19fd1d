# ----------------------------------------------------------------------------
# model.py  model parameters from block sweeps
# ----------------------------------------------------------------------------
"""Reductions from block simulations to the parameters of the buffer model.

Every function checks its input and raises ValueError on a missing,
non-finite or garbled record, or when the record does not define the
quantity asked for.  No function returns a default in place of a figure.
"""

import re

import numpy as np
from scipy.optimize import curve_fit

MILLER_NODES = ("DN2", "DP2")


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


def _pair(x, y, least=2):
    x = _series("x", x)
    y = _series("y", y)
    if x.size != y.size:
        raise ValueError(f"y has {y.size} points, x has {x.size}")
    if x.size < least:
        raise ValueError(f"at least {least} points are needed")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x does not increase strictly")
    return x, y


def _number(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be finite{' and positive' if positive else ''}")
    return value


# ----------------------------------------------------------------------------
# Netlist
# ============================================================================

def miller_capacitors(netlist):
    """W and L in um of output_stage's two cap_mim_m3_1 from OUT to DN2 and DP2.

    Returns {"DN2": (w, l), "DP2": (w, l)}.
    """
    if not isinstance(netlist, str) or not netlist.strip():
        raise ValueError("netlist is empty")
    lines = _joined(netlist)
    body = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == "output_stage":
            body = []
            for inner in lines[index + 1:]:
                if inner.split() and inner.split()[0].lower() == ".ends":
                    break
                body.append(inner)
            else:
                raise ValueError("output_stage has no .ends")
            break
    if body is None:
        raise ValueError("netlist holds no output_stage")

    found = {}
    for line in body:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        if not any(field.lower().endswith("cap_mim_m3_1") for field in fields[1:4]):
            continue
        nodes = {fields[1].upper(), fields[2].upper()}
        if "OUT" not in nodes:
            continue
        other = (nodes - {"OUT"}).pop() if len(nodes) == 2 else None
        if other not in MILLER_NODES:
            continue
        if other in found:
            raise ValueError(f"two Miller capacitors to {other}")
        found[other] = (_size(line, "w"), _size(line, "l"))
    missing = [node for node in MILLER_NODES if node not in found]
    if missing:
        raise ValueError(f"no cap_mim_m3_1 from OUT to {missing[0]} in output_stage")
    return found


def _joined(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def _size(line, key):
    match = re.search(rf"\b{key}\s*=\s*(\S+)", line, re.I)
    if not match:
        raise ValueError(f"no {key.upper()} on: {line.strip()}")
    return _number(key.upper(), match.group(1), positive=True)


# ----------------------------------------------------------------------------
# Sweeps
# ============================================================================

def slope(x, y):
    """Least-squares slope of y against x."""
    x, y = _pair(x, y)
    return float(np.polyfit(x, y, 1)[0])


def zero_crossing(x, y):
    """x at which y crosses zero, from a line through the points about it.

    y must change sign exactly once between its ends, allowing for solver
    noise in the few points at the crossing.
    """
    x, y = _pair(x, y, least=3)
    if np.sign(y[0]) == np.sign(y[-1]) or y[0] == 0 or y[-1] == 0:
        raise ValueError("y does not cross zero inside the sweep")
    flips = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    middle = flips[len(flips) // 2]
    low, high = max(middle - 2, 0), min(middle + 4, x.size)
    fit = np.polyfit(x[low:high], y[low:high], 1)
    if fit[0] == 0:
        raise ValueError("y is flat at its crossing")
    crossing = -fit[1] / fit[0]
    if not x[0] <= crossing <= x[-1]:
        raise ValueError("the crossing lies outside the sweep")
    return float(crossing)


def turn_on(v, plateau, edge, width, rising=True):
    """Logistic turn-on, rising or falling with v."""
    sign = 1.0 if rising else -1.0
    return plateau / (1.0 + np.exp(-sign * (np.asarray(v, dtype=float) - edge) / width))


def fit_turn_on(v, gm, rising=True):
    """(plateau, edge, width) of a pair's gm against common mode.

    Only the side of the peak that holds the turn-on edge is fitted, because
    the gm of a pair also sags toward the far rail as its drains run out of
    room. The pair must fall to 90% of its peak or less by the end of the
    sweep that lies beyond its edge.
    """
    v, gm = _pair(v, gm, least=8)
    peak = int(np.argmax(gm))
    top = gm[peak]
    if top <= 0:
        raise ValueError("gm is never positive")
    v, gm = (v[:peak + 1], gm[:peak + 1]) if rising else (v[peak:], gm[peak:])
    off = gm[0] if rising else gm[-1]
    if off > 0.9 * top:
        raise ValueError("the pair does not turn off inside the sweep")
    if v.size < 5:
        raise ValueError("the turn-on edge holds too few points")
    edge = v[np.argmin(np.abs(gm - 0.5 * top))]
    span = v[-1] - v[0]
    try:
        found, _ = curve_fit(lambda x, p, e, w: turn_on(x, p, e, w, rising), v, gm / top,
                             p0=[1.0, edge, 0.05],
                             bounds=([0, v[0] - span, 1e-3], [10.0, v[-1] + span, 1.0]))
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"turn-on fit failed: {error}") from error
    return float(found[0] * top), float(found[1]), float(found[2])


def fit_offset(v, offset, gm_n, gm_p, centre):
    """(n pair offset, p pair offset, k1, k2, k3) of the offset against common mode.

    offset = (gm_n * vos_n + gm_p * vos_p) / (gm_n + gm_p)
             + k1 * (v - centre) + k2 * (v - centre)**2 + k3 * (v - centre)**3
    """
    v, offset = _pair(v, offset, least=6)
    gm_n = _series("gm_n", gm_n)
    gm_p = _series("gm_p", gm_p)
    if gm_n.size != v.size or gm_p.size != v.size:
        raise ValueError("gm curves and offset differ in length")
    total = gm_n + gm_p
    if np.any(total <= 0):
        raise ValueError("no pair is on at some common mode")
    shift = v - _number("centre", centre)
    terms = np.stack([gm_n / total, gm_p / total, shift, shift ** 2, shift ** 3], axis=1)
    solution, _, rank, _ = np.linalg.lstsq(terms, offset, rcond=None)
    if rank < terms.shape[1]:
        raise ValueError("the sweep does not separate the two pairs' offsets")
    return tuple(float(value) for value in solution)


def rail_knee(v, ratio, supply, centre):
    """(knee toward VDD, knee toward VSS) of the output stage's gm.

    ratio is gm at each output voltage over gm at centre, read as the mean of
    tanh(distance to each rail / knee), each normalised to its value at centre.
    """
    v, ratio = _pair(v, ratio, least=6)
    supply = _number("supply", supply, positive=True)
    centre = _number("centre", centre, positive=True)
    if not 0 < centre < supply:
        raise ValueError("centre lies outside the supply")

    def shape(x, upper, lower):
        high = np.tanh(np.maximum(supply - x, 0) / upper) / np.tanh((supply - centre) / upper)
        low = np.tanh(np.maximum(x, 0) / lower) / np.tanh(centre / lower)
        return 0.5 * (high + low)

    try:
        found, _ = curve_fit(shape, v, ratio, p0=[0.1, 0.1], bounds=([1e-3, 1e-3], [1.0, 1.0]))
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"rail knee fit failed: {error}") from error
    return tuple(float(value) for value in found)


def capacitance(f, admittance, at):
    """Capacitance in F of a complex admittance at the frequency nearest at."""
    f = _series("frequency", f)
    admittance = np.asarray(admittance)
    if admittance.shape != f.shape or not np.all(np.isfinite(admittance)):
        raise ValueError("admittance is missing or garbled")
    at = _number("at", at, positive=True)
    if not f[0] <= at <= f[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    index = int(np.argmin(np.abs(f - at)))
    return float(np.imag(admittance[index]) / (2 * np.pi * f[index]))


def one_pole(f, transfer):
    """(low-frequency value, pole in Hz) of a transfer read as one real pole.

    The pole is where the magnitude has fallen to 1/sqrt(2) of its value at
    the lowest frequency, interpolated on a log scale.
    """
    f = _series("frequency", f)
    transfer = np.asarray(transfer)
    if transfer.shape != f.shape or not np.all(np.isfinite(transfer)):
        raise ValueError("transfer is missing or garbled")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequency does not increase strictly")
    low = complex(transfer[0])
    if abs(low) == 0 or abs(low.imag) > 0.1 * abs(low.real):
        raise ValueError("the transfer is not flat at the lowest frequency")
    ratio = np.abs(transfer) / abs(low)
    below = np.nonzero(ratio < 2 ** -0.5)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the transfer holds no pole inside the sweep")
    index = below[0]
    span = (np.log(f[index - 1]), np.log(f[index]))
    fraction = (ratio[index - 1] - 2 ** -0.5) / (ratio[index - 1] - ratio[index])
    return float(low.real), float(np.exp(span[0] + fraction * (span[1] - span[0])))


# ----------------------------------------------------------------------------
# Comparison
# ============================================================================

def ugb_error_pct(model, transistor):
    """Distance of the model's unity-gain bandwidth from the transistors', in %."""
    model = _number("model", model, positive=True)
    transistor = _number("transistor", transistor, positive=True)
    return 100.0 * abs(model - transistor) / transistor
