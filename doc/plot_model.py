# ----------------------------------------------------------------------------
# plot_model.py  generates doc/model_gm.png and doc/model_step.png
# ----------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer.model import turn_on  # noqa: E402
from railbuffer.rawfile import read_raw  # noqa: E402

RANGES = ("fast range", "low-power range")

# the rising edge of the step bench, which starts at 2 us
WINDOWS = ((1.9, 2.6), (1.9, 3.6))
COLOURS = ("tab:blue", "tab:red")


def load(folder):
    folder = Path(folder)
    parameters = json.loads((folder / "parameters.json").read_text())
    table = np.loadtxt(folder / "gm_common_mode.txt")
    if table.ndim != 2 or table.shape[1] != 4:
        raise ValueError(f"{folder}: gm_common_mode.txt does not hold four columns")
    return parameters, table


def model_gm(parameters, common):
    # half of each pair's current on either side of the folded cascode
    share_n = 0.5 * (parameters["afnp"] + parameters["afnn"] - parameters["tmn"])
    share_p = 0.5 * (parameters["afpp"] + parameters["afpn"] - parameters["tmp"])
    n = parameters["eta"] * share_n * turn_on(common, parameters["gmn"], parameters["vn"],
                                              parameters["wn"], rising=True)
    p = parameters["eta"] * share_p * turn_on(common, parameters["gmp"], parameters["vp"],
                                              parameters["wp"], rising=False)
    return n, p


def plot_gm(folders, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    for folder, label, colour in zip(folders, RANGES, COLOURS):
        parameters, table = load(folder)
        common = table[:, 0]
        n, p = model_gm(parameters, common)
        axis.plot(common, table[:, 3] * 1e6, color=colour, lw=2, alpha=0.45,
                  label=f"transistors, {label}")
        axis.plot(common, (n + p) * 1e6, color=colour, ls="--", label=f"model, {label}")
        axis.plot(common, n * 1e6, color=colour, ls=":", lw=1)
        axis.plot(common, p * 1e6, color=colour, ls=":", lw=1)
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("gm into the gate node (uS)")
    axis.set_title("Input gm against common mode, tt (dotted: each pair in the model)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": f"doc/plot_model.py from {', '.join(map(str, folders))}"})


def plot_step(folders, output):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=90)
    for axis, folder, label, window in zip(axes, folders, RANGES, WINDOWS):
        for name, style, tag in (("step_transistor.raw", "-", "transistors"), ("step_model.raw", "--", "model")):
            vectors, _ = read_raw(Path(folder) / name)
            t = np.real(vectors["time"]) * 1e6
            axis.plot(t, np.real(vectors["v(out)"]), ls=style, label=tag)
        vectors, _ = read_raw(Path(folder) / "step_transistor.raw")
        axis.plot(np.real(vectors["time"]) * 1e6, np.real(vectors["v(inp)"]), color="0.6", lw=1, label="INP")
        axis.set_xlim(*window)
        axis.set_title(f"tt, {label}, rising edge", fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": f"doc/plot_model.py from {', '.join(map(str, folders))}"})


def main():
    if len(sys.argv) != 5:
        print("usage: plot_model.py FAST_RUN_FOLDER LOW_RUN_FOLDER GM_PNG STEP_PNG", file=sys.stderr)
        return 2
    folders = sys.argv[1:3]
    try:
        plot_gm(folders, sys.argv[3])
        plot_step(folders, sys.argv[4])
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
