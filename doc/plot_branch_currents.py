# ----------------------------------------------------------------------------
# plot_branch_currents.py  generates doc/branch_currents.png from startup runs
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

NMOS = "msky130_fd_pr__nfet_01v8"
NMOS_LVT = "msky130_fd_pr__nfet_01v8_lvt"
PMOS = "msky130_fd_pr__pfet_01v8"
PMOS_LVT = "msky130_fd_pr__pfet_01v8_lvt"

# Each branch is a sum of drain currents, (device, model, sign). The tails
# are taken by balance on the summing stage, as in the pairs bench, because
# the extracted core's devices are renumbered.
BRANCHES = [
    ("Wilson output", "tab:purple", [("xwilson.xm2a", NMOS_LVT, 1), ("xwilson.xm2b", NMOS_LVT, 1),
                                     ("xwilson.xm2c", NMOS_LVT, 1), ("xwilson.xm2d", NMOS_LVT, 1)]),
    ("NMOS line master", "tab:brown", [("xbias.xmnl", NMOS, 1)]),
    ("n tail", "tab:blue", [("xsum.xms1", PMOS, 1), ("xsum.xms2", PMOS, 1),
                            ("xsum.xmc1", PMOS_LVT, -1), ("xsum.xmc2", PMOS_LVT, -1)]),
    ("p tail", "tab:red", [("xsum.xmb1a", NMOS_LVT, 1), ("xsum.xmb1b", NMOS_LVT, 1),
                           ("xsum.xmb2a", NMOS_LVT, 1), ("xsum.xmb2b", NMOS_LVT, 1),
                           ("xsum.xmnc1", NMOS_LVT, -1), ("xsum.xmnc2", NMOS_LVT, -1)]),
    ("summing cascode", "tab:olive", [("xsum.xmc2", PMOS_LVT, 1)]),
    ("output stage", "tab:green", [("xout.xmopa", PMOS_LVT, 1), ("xout.xmopb", PMOS_LVT, 1)]),
]

LEVEL = 1.62
SPAN = (0.0, 14e-6)


def describe(path):
    """Corner and range from the run folder that signoff names CORNER_lowpower_N."""
    match = re.fullmatch(r"(\w+?)_lowpower_([01])(?:\.0)?", Path(path).parent.name)
    if not match:
        raise ValueError(f"{path}: run folder does not name its corner and range")
    return match.group(1), "low-power range" if match.group(2) == "1" else "fast range"


def branch(vectors, parts, path):
    total = 0.0
    for device, model, sign in parts:
        name = f"i(@m.xdut.{device}.{model}[id])"
        if name not in vectors:
            raise ValueError(f"{path}: vector {name} missing")
        total = total + sign * np.abs(vectors[name])
    return total


def main():
    if len(sys.argv) != 4:
        print("usage: plot_branch_currents.py STARTUP_RAW_FAST STARTUP_RAW_LOW OUTPUT_PNG", file=sys.stderr)
        return 2
    figure, grid = plt.subplots(2, 2, sharex=True, sharey="row", figsize=(6.4, 4.6), dpi=90,
                                gridspec_kw={"height_ratios": [1, 3]})
    finals = {label: [] for label, _, _ in BRANCHES}
    lines = {}

    for column, path in enumerate(sys.argv[1:3]):
        corner, mode = describe(path)
        vectors, _ = read_raw(path)
        for name in ("time", "v(vdd)"):
            if name not in vectors:
                raise ValueError(f"{path}: vector {name} missing")
        t = vectors["time"]
        shown = (t >= SPAN[0]) & (t <= SPAN[1])
        us = t[shown] * 1e6
        supply, currents = grid[0][column], grid[1][column]

        supply.plot(us, vectors["v(vdd)"][shown], color="0.3")
        supply.set_title(f"{corner}, {mode}", fontsize=9)

        # Each branch is shown against its final value, the mean of the last
        # 1% of the record, as the start-up row judges it.
        tail = t >= t[-1] - 0.01 * (t[-1] - t[0])
        for label, colour, parts in BRANCHES:
            current = branch(vectors, parts, path)
            final = np.mean(current[tail])
            finals[label].append(f"{final * 1e6:.1f}")
            lines[label], = currents.plot(us, current[shown] / final, color=colour, linewidth=1.2)

        crossing = t[np.argmax(vectors["v(vdd)"] >= LEVEL)] * 1e6
        for axes in (supply, currents):
            axes.axvline(crossing, color="0.4", linestyle=":", linewidth=1)
            axes.grid(True, color="0.9")
        currents.axhspan(0.9, 1.1, color="0.85", zorder=0)
        currents.set_xlabel("time (us)")

    grid[0][0].set_ylabel("VDD (V)")
    grid[1][0].set_ylabel("current / final")
    grid[1][0].set_ylim(0, 1.6)
    grid[1][0].set_xlim(SPAN[0] * 1e6, SPAN[1] * 1e6)
    figure.legend([lines[label] for label in finals],
                  [f"{label} ({' / '.join(values)} uA)" for label, values in finals.items()],
                  loc="lower center", ncol=3, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(sys.argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main())
