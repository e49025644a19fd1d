# ----------------------------------------------------------------------------
# post_startup.py  branch current start-up settling from startup.raw
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer import post  # noqa: E402
from railbuffer.measure import startup_settling, value_at  # noqa: E402

RAW = "startup.raw"

# 1 uV under 1.62 V: at the 1.62 V corners the ramp ends on the level itself,
# and the solved supply node can settle a few pV short of it.
SUPPLY_LEVEL = 1.62 - 1e-6


def is_drain_current(name):
    return name.startswith("i(@m") and name.endswith("[id])")


def startup_figures(vectors):
    for name in ("time", "v(vdd)", "i(vdd)"):
        if name not in vectors:
            raise ValueError(f"{RAW}: vector {name} missing")
    currents = {name: values for name, values in vectors.items() if is_drain_current(name)}
    if not currents:
        raise ValueError(f"{RAW}: no MOSFET drain currents (is .option savecurrents set?)")
    settle, slowest, count = startup_settling(vectors["time"], vectors["v(vdd)"], currents,
                                             level=SUPPLY_LEVEL)
    # The final supply current is printed beside the settling time, so that a
    # mismatch run whose samples all settle before 1.62 V still shows a spread.
    t = vectors["time"]
    final = abs(value_at(t, vectors["i(vdd)"], t[-1]))
    return {"settle_us": settle * 1e6, "branches": count, "final_iq_ua": final * 1e6}, slowest


def startup_notes(vectors):
    figures, slowest = startup_figures(vectors)
    return figures, [f"slowest: {slowest or 'none'}"]


def main():
    return post.run("post_startup", RAW, startup_notes)


if __name__ == "__main__":
    sys.exit(main())
