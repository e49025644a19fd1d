# ----------------------------------------------------------------------------
# post_noise.py  noise densities and poly resistor share from noise.raw
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer import post  # noqa: E402

RAW = "noise.raw"

# The kit's res_high_po is a subcircuit of two R elements, rbody and rhead.
POLY = re.compile(r"^onoise_(r\..*\.(?:rbody|rhead))$")
SOURCE = "onoise_rin"

FREQUENCIES = {"1k": 1e3, "100k": 1e5}


def vector(vectors, name):
    if name not in vectors:
        raise ValueError(f"{RAW}: vector {name} missing")
    values = np.real(np.asarray(vectors[name]))
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{RAW}: {name} holds non-finite values")
    return values


def point(frequency, target):
    """Index of the sweep point at target, which the sweep must hold."""
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise ValueError(f"{RAW}: the sweep has no point at {target:g} Hz")
    return index


def noise_figures(vectors):
    frequency = vector(vectors, "frequency")
    referred = vector(vectors, "inoise_spectrum")
    output = vector(vectors, "onoise_spectrum")
    source = vector(vectors, SOURCE)
    poly = {match.group(1): vector(vectors, name)
            for name in vectors if (match := POLY.match(name))}
    if not poly:
        raise ValueError(f"{RAW}: no res_high_po element in the summary")
    if np.any(output <= 0):
        raise ValueError(f"{RAW}: output noise is not positive")

    # Contributions are output densities, referred to the input by the
    # ratio of the two spectra and summed as powers.
    gain = output / referred
    figures, notes = {}, []
    for label, target in FREQUENCIES.items():
        index = point(frequency, target)
        poly_power = sum(values[index] ** 2 for values in poly.values())
        figures[f"noise_{label}_nv"] = referred[index] * 1e9
        figures[f"res_high_po_{label}_nv"] = np.sqrt(poly_power) / gain[index] * 1e9
        figures[f"source_{label}_nv"] = source[index] / gain[index] * 1e9

    index = point(frequency, FREQUENCIES["1k"])
    loudest = max(sorted(poly), key=lambda name: abs(poly[name][index]))
    if poly[loudest][index] == 0:
        notes.append(f"res_high_po: all {len(poly)} elements are silent at 1 kHz")
    else:
        share = poly[loudest][index] / output[index]
        notes.append(f"res_high_po: {len(poly)} elements, loudest {loudest} "
                     f"at {share:.3g} of the output density at 1 kHz")
    return figures, notes


def main():
    return post.run("post_noise", RAW, noise_figures)


if __name__ == "__main__":
    sys.exit(main())
