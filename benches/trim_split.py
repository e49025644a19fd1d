# ----------------------------------------------------------------------------
# trim_split.py  low-power and drift error of the held trim code
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from railbuffer.trim import CODES, TrimRecordError, trim_from_table  # noqa: E402
from trim import (COLD, DESIGN_LSB, HOT, LIMIT, deck, measure,  # noqa: E402
                  readings, run, set_code)

FULL = 31
ROOM = 27


# ============================================================================
# Split of the held code's error
# ============================================================================

def split(offsets, code):
    """Figures in volts from offsets {(temperature, lowpower, sign, magnitude): V}.

    The code found in the fast range at 27 C leaves, in low power,
    shift + code * (step_low - step_fast) on top of its fast-range residue.
    """
    def reading(*key):
        if key not in offsets:
            raise ValueError(f"no reading for {key}")
        value = float(offsets[key])
        if not math.isfinite(value):
            raise ValueError(f"reading for {key} is {value}")
        return value

    def step(temperature, lowpower):
        return (reading(temperature, lowpower, 0, FULL)
                - reading(temperature, lowpower, 1, FULL)) / (2 * FULL)

    fast, low = step(ROOM, 0), step(ROOM, 1)
    if fast <= 0 or low <= 0:
        raise ValueError("the trim moves the offset the wrong way")
    return {
        "shift_mv": reading(ROOM, 1, 0, 0) - reading(ROOM, 0, 0, 0),
        "step_term_mv": code * (low - fast),
        "step_ratio": low / fast,
        "step_cold_pct": step(COLD, 0) / fast - 1,
        "step_hot_pct": step(HOT, 0) / fast - 1,
    }


# ============================================================================
# Runs
# ============================================================================

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    control = []
    for sign, magnitude in CODES:
        control += set_code(sign, magnitude, vdd)
        control += measure("code", sign, magnitude)
    table = readings(run(folder, "codes", deck("trim codes", control)), "code")
    result = trim_from_table(table, DESIGN_LSB, LIMIT)

    control = []
    for temperature in (ROOM, COLD, HOT):
        control.append(f"option temp = {temperature}")
        for lowpower in (0, 1):
            control.append(f"alter vrng dc = {vdd * lowpower}")
            for sign, magnitude in ((0, 0), (0, FULL), (1, FULL)):
                control += set_code(sign, magnitude, vdd)
                control += measure("split", temperature, lowpower, sign, magnitude)
    offsets = readings(run(folder, "split", deck("trim split", control)), "split")

    figures = split(offsets, result.code)
    for name, value in figures.items():
        scale = 1 if name == "step_ratio" else 1e2 if name.endswith("_pct") else 1e3
        print(f"{name} = {value * scale:.6g}")
    print(f"code = {result.code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimRecordError, RuntimeError, KeyError, ValueError) as error:
        print(f"trim_split: {error}", file=sys.stderr)
        sys.exit(1)
