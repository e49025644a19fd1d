# ----------------------------------------------------------------------------
# post_thd.py  harmonic distortion figures from thd.raw
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer import post  # noqa: E402
from railbuffer.spectrum import thd_dbc  # noqa: E402

RAW = "thd.raw"
F0 = 1e3
CYCLES = 5


def thd_figures(vectors):
    for name in ("time", "v(in)", "v(out)"):
        if name not in vectors:
            raise ValueError(f"{RAW}: vector {name} missing")

    # The ideal source, resampled the same way, gives the floor of the analysis.
    return {"thd_dbc": thd_dbc(vectors["time"], vectors["v(out)"], F0, CYCLES),
            "thd_source_dbc": thd_dbc(vectors["time"], vectors["v(in)"], F0, CYCLES)}


def main():
    return post.run("post_thd", RAW, lambda vectors: (thd_figures(vectors), []))


if __name__ == "__main__":
    sys.exit(main())
