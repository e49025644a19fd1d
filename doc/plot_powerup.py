# ----------------------------------------------------------------------------
# plot_powerup.py  draws doc/powerup_burst.png from a powerup run
# ----------------------------------------------------------------------------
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

OUTPUT_PMOS = "output_pmos"
OUTPUT_NMOS = "output_nmos"
SPAN = (6.5e-6, 10.5e-6)


def main():
    if len(sys.argv) != 3:
        print("usage: plot_powerup.py POWERUP_RAW OUTPUT_PNG", file=sys.stderr)
        return 2
    vectors, _ = read_raw(sys.argv[1])
    t = vectors["time"]
    shown = (t >= SPAN[0]) & (t <= SPAN[1])
    us = t[shown] * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=90)
    upper.plot(us, vectors["v(vdd)"][shown], color="0.5", label="VDD")
    upper.plot(us, vectors["v(inp)"][shown], color="tab:green", label="INP")
    upper.plot(us, vectors["v(out)"][shown], color="tab:blue", label="OUT")
    upper.set_ylabel("V")
    upper.legend(loc="upper left", fontsize=8, frameon=False)

    lower.plot(us, np.abs(vectors[OUTPUT_PMOS][shown]) * 1e6, color="tab:red", label="output PMOS")
    lower.plot(us, np.abs(vectors[OUTPUT_NMOS][shown]) * 1e6, color="tab:purple", label="output NMOS")
    lower.set_ylabel("uA")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper left", fontsize=8, frameon=False)

    for axes in (upper, lower):
        axes.grid(True, color="0.9")
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
