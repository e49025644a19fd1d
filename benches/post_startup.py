# ----------------------------------------------------------------------------
# post_startup.py  start-up settling and end state from startup.raw
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer import post  # noqa: E402
from railbuffer.measure import (changed_branches, end_current_error,  # noqa: E402
                                final_value, startup_settling)
from railbuffer.rawfile import read_raw  # noqa: E402

RAW = "startup.raw"
IDLE_RAW = "idle.raw"

# 1 uV under 1.62 V: at the 1.62 V corners the ramp ends on the level itself,
# and the solved supply node can settle a few pV short of it.
SUPPLY_LEVEL = 1.62 - 1e-6


def is_drain_current(name):
    return name.startswith("i(@m") and name.endswith("[id])")


def idle_point(idle, name):
    """End value of a vector of the idle transient."""
    for needed in ("time", name):
        if needed not in idle:
            raise ValueError(f"{IDLE_RAW}: vector {needed} missing")
    values = np.asarray(idle[name])
    if np.iscomplexobj(values):
        raise ValueError(f"{IDLE_RAW}: {name} is complex")
    try:
        return final_value(idle["time"], values)
    except ValueError as error:
        raise ValueError(f"{IDLE_RAW}: {name}: {error}") from error


def startup_figures(vectors, idle):
    for name in ("time", "v(vdd)", "i(vdd)"):
        if name not in vectors:
            raise ValueError(f"{RAW}: vector {name} missing")
    currents = {name: values for name, values in vectors.items() if is_drain_current(name)}
    if not currents:
        raise ValueError(f"{RAW}: no MOSFET drain currents (is .option savecurrents set?)")
    t = vectors["time"]

    # Settling
    settle, slowest, count = startup_settling(t, vectors["v(vdd)"], currents, level=SUPPLY_LEVEL)

    # End state against idle
    idle_currents = {name: idle_point(idle, name) for name in currents}
    unsaved = sorted(name for name in idle if is_drain_current(name) and name not in currents)
    if unsaved:
        raise ValueError(f"{RAW}: drain currents saved at idle only: {', '.join(unsaved[:5])}")
    end_currents = {name: final_value(t, values) for name, values in currents.items()}
    changed = changed_branches(end_currents, idle_currents)
    end_supply = final_value(t, vectors["i(vdd)"])
    idle_supply = idle_point(idle, "i(vdd)")
    error = end_current_error(end_supply, idle_supply)

    figures = {"settle_us": settle * 1e6, "branches": count,
               "final_iq_ua": abs(end_supply) * 1e6, "idle_iq_ua": abs(idle_supply) * 1e6,
               "end_current_pct": error * 100, "end_branch_changes": len(changed)}
    return figures, slowest, changed


def startup_notes(vectors, idle):
    figures, slowest, changed = startup_figures(vectors, idle)
    return figures, [f"slowest: {slowest or 'none'}",
                     f"counted at one state only: {' '.join(changed) or 'none'}"]


def read_idle():
    idle, plotname = read_raw(Path(os.environ["SIGNOFF_DIR"]) / IDLE_RAW)
    if plotname != "Transient Analysis":
        raise ValueError(f"{IDLE_RAW}: plot {plotname!r}, a transient expected")
    return idle


def main():
    return post.run("post_startup", RAW, lambda vectors: startup_notes(vectors, read_idle()))


if __name__ == "__main__":
    sys.exit(main())
