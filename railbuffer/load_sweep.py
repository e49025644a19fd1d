# ----------------------------------------------------------------------------
# load_sweep.py  loop margins and step overshoot against load
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from railbuffer.capacitance import value as farads
from railbuffer.measure import crossover, gain_margin, tian_loop_gain
from railbuffer.rawfile import read_raw

CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
INPUTS       = {0: "0.9 V", 1: "0.15 V", 2: "VDD - 0.15 V"}

# ngspice writes a let vector of voltage or current type as v(name) or i(name)
SPELLINGS = {"vx1": ("vx1", "v(vx1)"), "ix1": ("ix1", "i(ix1)"),
             "vx2": ("vx2", "v(vx2)"), "ix2": ("ix2", "i(ix2)")}

# signoff names a run folder after its point, for example
# ss_cold_cload_4.7p_lowpower_1.0_rail_2.0, with .0 on values given by --at
PLACE = re.compile(r"(?P<corner>\w+?)_cload_(?P<cload>[\w.+-]+?)_lowpower_(?P<lowpower>[01])(?:\.0)?"
                   r"(?:_rail_(?P<rail>[012])(?:\.0)?)?")

OVERSHOOT = re.compile(r"^overshoot_pct\s*=\s*(\S+)\s*$", re.M)


# ============================================================================
# Run folders
# ============================================================================

def place(name):
    """(corner, load in farad, lowpower, rail) of a run folder's name."""
    match = PLACE.fullmatch(name)
    if not match:
        raise ValueError(f"run folder {name} does not name its corner, load and range")
    rail = int(match["rail"]) if match["rail"] else 0
    # rounded, so that 4.7p and 4.7e-12 give one key
    load = float(f"{farads(match['cload']):.6g}")
    return match["corner"], load, int(match["lowpower"]), rail


def _folders(folder):
    folder = Path(folder)
    found = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise ValueError(f"{folder}: no run folders")
    return found


def corner_key(corner):
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)


# ============================================================================
# Loop margins
# ============================================================================

def loop_gain(path):
    """Frequency and Tian loop gain of one loop.raw."""
    vectors, _ = read_raw(path)
    probes = []
    for name, spellings in SPELLINGS.items():
        found = [vectors[spelling] for spelling in spellings if spelling in vectors]
        if not found:
            raise ValueError(f"{path}: vector {name} missing")
        probes.append(found[0])
    if "frequency" not in vectors:
        raise ValueError(f"{path}: vector frequency missing")
    return np.real(vectors["frequency"]), tian_loop_gain(*probes)


def loop_margins(path):
    """ugb_mhz, pm_deg, f180_mhz and gm_db of one loop.raw.

    f180_mhz and gm_db are None where the phase never falls through -180 deg
    inside the sweep.
    """
    frequency, gain = loop_gain(path)
    ugb, margin = crossover(frequency, gain)
    figures = {"ugb_mhz": ugb * 1e-6, "pm_deg": margin, "f180_mhz": None, "gm_db": None}
    try:
        f180, gm = gain_margin(frequency, gain)
    except ValueError:
        return figures
    figures.update({"f180_mhz": f180 * 1e-6, "gm_db": gm})
    return figures


def loops(folder):
    """{(corner, load, lowpower, rail): loop margins} of every run in folder."""
    table = {}
    for run in _folders(folder):
        try:
            table[place(run.name)] = loop_margins(run / "loop.raw")
        except ValueError as error:
            raise ValueError(f"{run}: {error}") from error
    return table


# ============================================================================
# Step overshoot
# ============================================================================

def steps(folder):
    """{(corner, load, lowpower): overshoot in percent} of every run in folder."""
    table = {}
    for run in _folders(folder):
        corner, load, lowpower, _ = place(run.name)
        log = run / "run.log"
        found = OVERSHOOT.findall(log.read_text(errors="replace")) if log.is_file() else []
        try:
            value = float(found[0]) if len(found) == 1 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{log}: no single finite overshoot_pct")
        table[(corner, load, lowpower)] = value
    return table
