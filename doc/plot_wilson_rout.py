# ----------------------------------------------------------------------------
# plot_wilson_rout.py  generates doc/wilson_rout.png from a wilson_sweep run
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

from railbuffer.rawfile import read_raw  # noqa: E402

SOURCES = [("1", "1 Mohm", "tab:red"), ("10", "10 Mohm", "tab:blue"), ("100", "100 Mohm", "tab:green")]


def describe(path):
    """Corner and range from the run folder that signoff names CORNER_lowpower_N."""
    match = re.fullmatch(r"(\w+?)_lowpower_([01])(?:\.0)?", Path(path).parent.name)
    if not match:
        raise ValueError(f"{path}: run folder does not name its corner and range")
    return match.group(1), "low-power range" if match.group(2) == "1" else "fast range"


def vector(vectors, name, path):
    if name not in vectors:
        raise ValueError(f"{path}: vector {name} missing")
    return np.real(vectors[name])


def main():
    if len(sys.argv) != 3:
        print("usage: plot_wilson_rout.py WILSON_SWEEP_RAW OUTPUT_PNG", file=sys.stderr)
        return 2
    path = sys.argv[1]
    vectors, _ = read_raw(path)
    vout = vector(vectors, "v(v-sweep)", path)

    figure, axes = plt.subplots(figsize=(6.4, 4), dpi=90)
    for suffix, label, colour in SOURCES:
        rout = vector(vectors, "rout" + suffix, path)
        hand = vector(vectors, "hand" + suffix, path)
        axes.plot(vout, rout, color=colour, label=f"{label}, simulated")
        axes.plot(vout, hand, color=colour, linestyle="--", label=f"{label}, gm3*ro2*ro3")

    # compliance edge of the 10 Mohm copy, where M2 reaches Vdsat
    saturated = vector(vectors, "sat10", path) >= 0
    if saturated.any():
        edge = vout[np.argmax(saturated)]
        axes.axvline(edge, color="0.4", linestyle=":", linewidth=1)
        axes.text(edge, 0.97, " M2 at Vdsat", transform=axes.get_xaxis_transform(), fontsize=8,
                  color="0.3", verticalalignment="top")

    corner, mode = describe(path)
    axes.set_title(f"Wilson mirror output resistance, {corner}, {mode}", fontsize=10)
    axes.set_xlim(vout[0], vout[-1])
    axes.set_ylim(0, None)
    axes.set_xlabel("V(IOUT) (V)")
    axes.set_ylabel("output resistance (Mohm)")
    axes.grid(True, color="0.9")
    axes.legend(loc="lower right", fontsize=7, frameon=False, ncol=2)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
