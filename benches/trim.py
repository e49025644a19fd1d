# ----------------------------------------------------------------------------
# trim.py  production trim procedure run on one mismatch sample
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer.trim import (CODES, TrimRecordError, trim_from_table,  # noqa: E402
                             trim_ranges_from_tables)

DESIGN_LSB = 0.34e-3
LIMIT = 0.4e-3
MID = 0.9
RAIL_GAP = 0.15
COLD, HOT = -40, 85
MATCH = 1e-6

BITS = ("vt4", "vt3", "vt2", "vt1", "vt0")


# ============================================================================
# Deck
# ============================================================================

def deck(title, control):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'railbuffer.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        ".param lowpower=0 tsign=0 tmag=0",
        f"vin   in    0     {MID}",
        "vfb   out   inn   0",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def set_code(sign, magnitude, vdd):
    lines = [f"alter vt5 dc = {vdd * sign}"]
    for index, source in enumerate(BITS):
        bit = (magnitude >> (len(BITS) - 1 - index)) & 1
        lines.append(f"alter {source} dc = {vdd * bit}")
    return lines


def measure(tag, *keys):
    label = " ".join([tag, *map(str, keys)])
    return ["op", "let offset = v(out) - v(inp)", f'echo "{label} $&offset"']


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                          text=True, check=False)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp, see {name}.log")
    if re.search(r"^\s*Error", done.stdout + done.stderr, re.M | re.I):
        raise RuntimeError(f"ngspice reported an error on {name}.sp, see {name}.log")
    return done.stdout


def readings(output, tag):
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                found[tuple(int(field) for field in fields[1:-1])] = float(fields[-1])
            except ValueError as error:
                raise RuntimeError(f"garbled reading: {line!r}") from error
    return found


# ============================================================================
# Procedure
# ============================================================================

def sweep(folder, vdd, level):
    control = [f"alter vrng dc = {vdd * level}"]
    for sign, magnitude in CODES:
        control += set_code(sign, magnitude, vdd)
        control += measure("code", sign, magnitude)
    name = ("codes", "codes_lowpower")[level]
    return readings(run(folder, name, deck(f"trim {name}", control)), "code")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # every code at 0.9 V in each range
    tables = {level: sweep(folder, vdd, level) for level in (0, 1)}
    codes = trim_ranges_from_tables(tables, DESIGN_LSB, LIMIT)
    result, lowpower = codes.fast, codes.lowpower

    # codes back in place, then range, rails and temperature
    control = set_code(result.sign, result.magnitude, vdd)
    control += measure("held", 0)
    control += [f"alter vrng dc = {vdd}"] + measure("held", 1)
    control += set_code(lowpower.sign, lowpower.magnitude, vdd) + measure("held", 2)
    control += ["alter vrng dc = 0"] + set_code(result.sign, result.magnitude, vdd)
    control += [f"alter vin dc = {RAIL_GAP}"] + measure("held", 3)
    control += [f"alter vin dc = {vdd - RAIL_GAP}"] + measure("held", 4)
    control += [f"alter vin dc = {MID}", f"option temp = {COLD}"] + measure("held", 5)
    control += [f"option temp = {HOT}"] + measure("held", 6)
    held = readings(run(folder, "held", deck("trim held code", control)), "held")
    missing = [key for key in range(7) if (key,) not in held]
    if missing:
        raise RuntimeError(f"held-code run gave no reading for step {missing[0]}")
    held = [held[(key,)] for key in range(7)]

    # every run must see the same mismatch draw
    for step, found in ((0, result), (2, lowpower)):
        if abs(held[step] - found.offset) > MATCH:
            raise RuntimeError(f"held step {step} reads {held[step] * 1e6:.2f} uV against "
                               f"{found.offset * 1e6:.2f} uV in the code run")

    drift = max(abs(held[5] - held[0]), abs(held[6] - held[0]))
    figures = {
        "offset_untrimmed_mv": result.untrimmed,
        "offset_trimmed_mv": abs(result.offset),
        "offset_trimmed_low_mv": abs(held[1]),
        "offset_untrimmed_lowpower_mv": lowpower.untrimmed,
        "offset_lowpower_code_mv": abs(held[2]),
        "offset_near_vss_mv": abs(held[3]),
        "offset_near_vdd_mv": abs(held[4]),
        "drift_mv": drift,
        "step_mv": result.step,
        "step_lowpower_mv": lowpower.step,
    }
    for name, value in figures.items():
        print(f"{name} = {value * 1e3:.6g}")
    print(f"code = {result.code}")
    print(f"code_lowpower = {lowpower.code}")
    print(f"verdict: {result.verdict} fast, {lowpower.verdict} low power, at {temperature:g} C")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimRecordError, RuntimeError, KeyError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
