# ----------------------------------------------------------------------------
# post_powerup.py  output-stage burst figures from powerup.raw
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer import post  # noqa: E402

RAW = "powerup.raw"

OUTPUT_PMOS = "output_pmos"
OUTPUT_NMOS = "output_nmos"

# follower error that marks the loop as out of control
LOST = 1e-3

# through current, as a multiple of its final value, that counts as the burst
BURST = 2.0


def vector(vectors, name):
    if name not in vectors:
        raise ValueError(f"{RAW}: vector {name} missing")
    return np.asarray(vectors[name], dtype=float)


def ring_frequency(t, error, start, stop):
    """Mean frequency of the follower error's maxima between start and stop."""
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], error[inside]
    if times.size < 5:
        return None
    grid = np.arange(times[0], times[-1], 0.5e-9)
    wave = np.interp(grid, times, values)
    wave = wave - np.polyval(np.polyfit(grid, wave, 1), grid)
    rising = np.diff(wave[:-1]) > 0
    falling = np.diff(wave[1:]) <= 0
    peaks = grid[1:-1][rising & falling]
    if peaks.size < 3:
        return None
    return (peaks.size - 1) / (peaks[-1] - peaks[0])


def powerup_figures(vectors):
    t = vector(vectors, "time")
    vdd = vector(vectors, "v(vdd)")
    error = vector(vectors, "v(out)") - vector(vectors, "v(inp)")
    pmos = np.abs(vector(vectors, OUTPUT_PMOS))
    nmos = np.abs(vector(vectors, OUTPUT_NMOS))

    # Through current
    # The lesser of the two output currents flows from VDD to VSS through
    # both devices, whatever the load takes.
    through = np.minimum(pmos, nmos)
    level = vdd[-1]
    ramp = vdd < level - 1e-3
    if not ramp.any():
        raise ValueError(f"{RAW}: the supply never ramps")
    final = float(np.mean(through[t >= t[-1] - 0.02 * (t[-1] - t[0])]))
    peak = int(np.argmax(through))
    above = np.nonzero(through > BURST * final)[0]

    # Loop out of control
    lost = np.nonzero(np.abs(error) > LOST)[0]
    regained = t[lost[-1]] if lost.size else t[0]

    # Ripple once the supply is steady
    tail = t >= t[-1] - 2e-6
    figures = {
        "through_peak_ua": through[peak] * 1e6,
        "through_peak_us": t[peak] * 1e6,
        "through_peak_vdd": vdd[peak],
        "through_final_ua": final * 1e6,
        "device_peak_ua": float(max(pmos.max(), nmos.max())) * 1e6,
        "output_high_mv": float(np.max(error)) * 1e3,
        "regained_us": regained * 1e6,
        "regained_vdd": float(np.interp(regained, t, vdd)),
        "ripple_ua": float(np.ptp(pmos[tail])) * 1e6,
    }
    notes = []
    if above.size:
        figures["burst_from_vdd"] = vdd[above[0]]
        figures["burst_to_vdd"] = vdd[above[-1]]
    else:
        notes.append(f"burst: through current never above {BURST:g} times its final value")
    ring = ring_frequency(t, error, t[peak], regained)
    if ring is None:
        notes.append("ring: fewer than three maxima")
    else:
        figures["ring_mhz"] = ring * 1e-6
    return figures, notes


def main():
    return post.run("post_powerup", RAW, powerup_figures)


if __name__ == "__main__":
    sys.exit(main())
