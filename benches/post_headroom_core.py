# ----------------------------------------------------------------------------
# post_headroom_core.py  input core device margins from headroom_core.raw
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.post_headroom import devices  # noqa: E402
from railbuffer import post  # noqa: E402
from railbuffer.measure import least_saturation_margin, value_at  # noqa: E402

RAW = "headroom_core.raw"

# ============================================================================
# Plateaus of the deck's input
# ============================================================================
# Near a rail the pair that is cut off and its tail leave saturation by
# design, so they are not held there.
PLATEAUS = (
    ("idle", 9.9e-6, ()),
    ("near_vss", 19.9e-6, ("xpairs.xmn1", "xpairs.xmn2", "xpairs.xmnt")),
    ("near_vdd", 29.9e-6, ("xpairs.xmp1", "xpairs.xmp2", "xpairs.xmpt")),
)

CORE = ("xpairs.xmn1", "xpairs.xmn2", "xpairs.xmnt", "xpairs.xmntr",
        "xpairs.xmp1", "xpairs.xmp2", "xpairs.xmpt", "xpairs.xmptr")


def core_figures(vectors):
    if "time" not in vectors:
        raise ValueError(f"{RAW}: vector time missing")
    found = devices(vectors)
    for name in CORE:
        if name not in found:
            raise ValueError(f"{RAW}: device {name} missing")
    t = vectors["time"]

    worst = {}
    tightest = None
    for plateau, instant, excluded in PLATEAUS:
        held = {name: (value_at(t, found[name]["vds"], instant),
                       value_at(t, found[name]["vdsat"], instant))
                for name in CORE if name not in excluded}
        for name, (vds, vdsat) in held.items():
            worst[name] = min(worst.get(name, vds - vdsat), vds - vdsat)
        margin, device = least_saturation_margin(held)
        if tightest is None or margin < tightest[0]:
            tightest = (margin, device, plateau)

    figures = {"core_sat_margin_mv": tightest[0] * 1e3}
    for name in CORE:
        figures[f"{name.removeprefix('xpairs.')}_margin_mv"] = worst[name] * 1e3
    return figures, tightest


def core_notes(vectors):
    figures, tightest = core_figures(vectors)
    return figures, [f"tightest: {tightest[1]} at {tightest[2]}"]


def main():
    return post.run("post_headroom_core", RAW, core_notes)


if __name__ == "__main__":
    sys.exit(main())
