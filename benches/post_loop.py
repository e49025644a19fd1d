# ----------------------------------------------------------------------------
# post_loop.py  loop crossover and phase margin from loop.raw
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer import post  # noqa: E402
from railbuffer.measure import crossover, gain_margin, tian_loop_gain  # noqa: E402

RAW = "loop.raw"

# ngspice writes a let vector of voltage or current type as v(name) or i(name)
SPELLINGS = {"vx1": ("vx1", "v(vx1)"), "ix1": ("ix1", "i(ix1)"),
             "vx2": ("vx2", "v(vx2)"), "ix2": ("ix2", "i(ix2)"),
             "frequency": ("frequency",)}


def _vector(vectors, name):
    for spelling in SPELLINGS[name]:
        if spelling in vectors:
            return vectors[spelling]
    raise ValueError(f"{RAW}: vector {name} missing")


def loop_figures(vectors):
    frequency = _vector(vectors, "frequency")
    if np.any(np.imag(frequency) != 0):
        raise ValueError(f"{RAW}: frequency scale is not real")
    gain = tian_loop_gain(*(_vector(vectors, name) for name in ("vx1", "ix1", "vx2", "ix2")))
    ugb, margin = crossover(np.real(frequency), gain)
    figures = {"ugb_mhz": ugb * 1e-6, "pm_deg": margin}

    # A loop whose phase never reaches -180 deg in the sweep prints no gm_db,
    # so the gain margin rows read it as not measured and fail, while the
    # bandwidth and phase margin rows still get their figures.
    try:
        f180, gm = gain_margin(np.real(frequency), gain)
    except ValueError as error:
        return figures, [f"gain margin not found: {error}"]
    figures.update({"f180_mhz": f180 * 1e-6, "gm_db": gm})
    return figures, []


def main():
    return post.run("post_loop", RAW, loop_figures)


if __name__ == "__main__":
    sys.exit(main())
