# ----------------------------------------------------------------------------
# pull_margin.py  switch references' pull margin to the cliff
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from railbuffer.spice import run_deck  # noqa: E402

COPIES = 100
CLIFF = 0.2
SWEEP = (-0.4, 0.6, 0.01)
SIDES = {
    "p": ("xmrpt.msky130_fd_pr__pfet_01v8_lvt", "ap"),
    "n": ("xmrnt.msky130_fd_pr__nfet_01v8", "an"),
}


# ============================================================================
# Deck
# ============================================================================
# Every copy is a whole gm_steering with its own tail bias diodes, so a
# mismatch run draws each copy's devices apart. An extra pull, swept as a
# fraction of a quarter tail, is forced into each reference node through its
# flattened name, and the cliff is where the replica tail has been pulled
# CLIFF volts from its rail, well past its saturation knee.

def deck(copies, lowpower, vdd):
    line = "15u/(1+3*lowpower)"
    quarter = "2.5u/(1+3*lowpower)"
    lines = [
        "pull_margin: switch references against their cliff",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".param lowpower={lowpower}",
        "",
        ".subckt refcopy vdd vss sw",
        f"ibp   ibp   vss   {{{line}}}",
        "xmptr ibp   ibp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=60 L=4 nf=12"
        " ad=17.4 as=17.4 pd=120.58 ps=120.58",
        f"ibn   vdd   ibn   {{{line}}}",
        "xmntr ibn   ibn   vss   vss  sky130_fd_pr__nfet_01v8 W=60 L=4 nf=12"
        " ad=17.4 as=17.4 pd=120.58 ps=120.58",
        f"vns   ns    vss   {vdd / 2 - 0.45:.3f}",
        f"vps   ps    vss   {vdd / 2 + 0.45:.3f}",
        f"vdn   dn    vss   {vdd - 0.3:.3f}",
        "xsteer vdd vss ns ps ibn ibp dn dn gm_steering",
        f"bxp   xsteer.vrefp vss i = v(sw)*{quarter}",
        f"bxn   vdd   xsteer.vrefn i = v(sw)*{quarter}",
        ".ends refcopy",
        "",
        f"vdd   vdd   0     {vdd}",
        "vsw   sw    0     0",
    ]
    lines += [f"x{k} vdd 0 sw refcopy" for k in range(copies)]

    saves = []
    columns = []
    for k in range(copies):
        for side, (device, node) in SIDES.items():
            current = f"@m.x{k}.xsteer.{device}[id]"
            saves += [current, f"v(x{k}.xsteer.{node})"]
            columns += [f"v(x{k}.xsteer.{node})", f"abs({current})"]
    control = [f"dc vsw {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}"]
    for start in range(0, len(columns), 40):
        control.append(f"wrdata curves{start // 40}.txt " + " ".join(columns[start:start + 40]))
    lines += [".save " + " ".join(saves), ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Margins
# ============================================================================

def margins(folder, copies, vdd):
    """Margin in percent of each copy, side by side, from the swept curves."""
    blocks = sorted(folder.glob("curves*.txt"), key=lambda path: int(path.stem[6:]))
    data = np.hstack([np.loadtxt(path)[:, 1::2] for path in blocks])
    sweep = np.loadtxt(blocks[0])[:, 0]
    idle = int(np.argmin(abs(sweep)))
    found = {side: [] for side in SIDES}
    for k in range(copies):
        for index, side in enumerate(SIDES):
            room, tail = data[:, 4 * k + 2 * index], data[:, 4 * k + 2 * index + 1]
            if side == "p":
                room = vdd - room
            beyond = np.nonzero(room > CLIFF)[0]
            if len(beyond) == 0 or beyond[0] == 0:
                raise ValueError(f"copy {k}: the {side} replica never crosses {CLIFF} V")
            first = beyond[0]
            share = (CLIFF - room[first - 1]) / (room[first] - room[first - 1])
            cliff = tail[first - 1] + share * (tail[first] - tail[first - 1])
            found[side].append(100 * (1 - tail[idle] / cliff))
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    lowpower = int(float(os.environ.get("SIGNOFF_LOWPOWER", "0")))
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    copies = COPIES if "MC_MM_SWITCH=1" in header.replace(" ", "") else 1

    try:
        run_deck(folder, "pull_margin", deck(copies, lowpower, vdd))
        found = margins(folder, copies, vdd)
    except (RuntimeError, ValueError) as error:
        print(f"pull_margin: {error}", file=sys.stderr)
        return 1

    for side, values in found.items():
        mean = sum(values) / copies
        print(f"{side}_margin_pct = {mean:.4g}")
        print(f"{side}_least_pct = {min(values):.4g}")
        if copies > 1:
            sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (copies - 1))
            print(f"{side}_sigma_pct = {sigma:.4g}")
            print(f"{side}_sigmas = {mean / sigma:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
