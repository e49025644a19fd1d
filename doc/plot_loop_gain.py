# ----------------------------------------------------------------------------
# plot_loop_gain.py  generates doc/loop_gain.png from loop runs
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer.measure import crossover, tian_loop_gain  # noqa: E402
from railbuffer.rawfile import read_raw  # noqa: E402

# ngspice writes a let vector of voltage or current type as v(name) or i(name)
SPELLINGS = {"vx1": ("vx1", "v(vx1)"), "ix1": ("ix1", "i(ix1)"),
             "vx2": ("vx2", "v(vx2)"), "ix2": ("ix2", "i(ix2)")}

# |T| is far below 0 dB beyond this, and the phase there carries no margin
SHOWN = 300e6

COLOURS = {"fast range": "tab:blue", "low-power range": "tab:red"}


def describe(path):
    """Corner and range from the run folder that signoff names CORNER_lowpower_N."""
    match = re.fullmatch(r"(\w+?)_lowpower_([01])(?:\.0)?", Path(path).parent.name)
    if not match:
        raise ValueError(f"{path}: run folder does not name its corner and range")
    return match.group(1), "low-power range" if match.group(2) == "1" else "fast range"


def loop_gain(path):
    vectors, _ = read_raw(path)
    probes = []
    for name, spellings in SPELLINGS.items():
        found = [vectors[spelling] for spelling in spellings if spelling in vectors]
        if not found:
            raise ValueError(f"{path}: vector {name} missing")
        probes.append(found[0])
    if "frequency" not in vectors:
        raise ValueError(f"{path}: vector frequency missing")
    return np.real(vectors["frequency"]), tian_loop_gain(*probes)


def main():
    if len(sys.argv) < 3:
        print("usage: plot_loop_gain.py LOOP_RAW... OUTPUT_PNG", file=sys.stderr)
        return 2
    corners = []
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=90)

    for path in sys.argv[1:-1]:
        corner, mode = describe(path)
        if corner not in corners:
            corners.append(corner)
        frequency, gain = loop_gain(path)
        ugb, margin = crossover(frequency, gain)
        style = {"color": COLOURS[mode], "linestyle": ["-", "--", ":"][corners.index(corner) % 3]}
        label = f"{corner}, {mode.split()[0]}: {ugb * 1e-6:.1f} MHz, PM {margin:.1f} deg"
        upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label, **style)
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), **style)

    upper.axhline(0, color="0.4", linewidth=0.8)
    lower.axhline(-180, color="0.4", linewidth=0.8)
    upper.set_ylabel("|T| (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_ylim(-40, None)
    lower.set_ylim(-360, 0)
    lower.set_yticks([-360, -270, -180, -90, 0])
    lower.set_xlim(frequency[0], SHOWN)
    upper.legend(loc="lower left", fontsize=7, frameon=False)
    for axes in (upper, lower):
        axes.grid(True, which="both", color="0.9")
    upper.set_title("Loop gain of the unity-gain follower at 0.9 V, 10 pF", fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[-1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
