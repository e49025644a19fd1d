# ----------------------------------------------------------------------------
# plot_follower_error.py  generates doc/follower_error.png from follower runs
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

COLOURS = {"fast range": "tab:blue", "low-power range": "tab:red"}


def describe(path):
    """Corner and range from the run folder that signoff names CORNER_lowpower_N."""
    match = re.fullmatch(r"(\w+?)_lowpower_([01])(?:\.0)?", Path(path).parent.name)
    if not match:
        raise ValueError(f"{path}: run folder does not name its corner and range")
    return match.group(1), "low-power range" if match.group(2) == "1" else "fast range"


def follower_error(path):
    vectors, _ = read_raw(path)
    for name in ("v(inp)", "v(out)"):
        if name not in vectors:
            raise ValueError(f"{path}: vector {name} missing")
    return vectors["v(inp)"], 1e3 * (vectors["v(out)"] - vectors["v(inp)"])


def main():
    if len(sys.argv) < 3:
        print("usage: plot_follower_error.py FOLLOWER_RAW... OUTPUT_PNG", file=sys.stderr)
        return 2
    corners = []
    figure, axes = plt.subplots(figsize=(6.4, 4), dpi=90)

    for path in sys.argv[1:-1]:
        corner, mode = describe(path)
        if corner not in corners:
            corners.append(corner)
        vin, error = follower_error(path)
        style = {"color": COLOURS[mode], "linestyle": ["-", "--", ":"][corners.index(corner) % 3]}
        label = f"{corner}, {mode.split()[0]}: largest {np.max(np.abs(error)):.2f} mV"
        axes.plot(vin, error, label=label, **style)

    for limit in (-3, 3):
        axes.axhline(limit, color="0.4", linewidth=0.8, linestyle=":", label="limit" if limit > 0 else None)
    axes.set_ylim(-3.5, 3.5)
    axes.set_xlabel("V(INP) (V)")
    axes.set_ylabel("V(OUT) - V(INP) (mV)")
    axes.set_title("Static follower error, unity gain, 10 pF, trim code 0", fontsize=10)
    axes.grid(True, color="0.9")
    axes.legend(loc="lower center", fontsize=7, frameon=False, ncol=2)
    figure.tight_layout()
    figure.savefig(sys.argv[-1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
