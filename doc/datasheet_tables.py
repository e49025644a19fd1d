# ----------------------------------------------------------------------------
# datasheet_tables.py  generates the datasheet's result tables from runs
# ----------------------------------------------------------------------------
# The tables of sections 5, 6.5 and 9.3 come from the sign-off run folder of
# the buffer (build/signoff/railbuffer), and those of section 7 from the logs
# of `make recorded-figures` and `make thd-transistors`, which print one line
# a run such as 'psrr tt lowpower=0.0: psrr_1k_db=79.4, ...'. A figure that a
# table asks for and the run does not hold is an error, never a blank.
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CONFIGS = ("signoff/railbuffer.limits.toml", "signoff/railbuffer.toml")
MODEL_FIGURES = ("model_ugb_mhz", "transistor_ugb_mhz", "ugb_error_pct", "model_pm_deg",
                 "transistor_pm_deg", "model_settle_us", "transistor_settle_us", "thd_dbc")

# name of the runs in the datasheet's list of runs (section 4)
SIGNOFF_RUN = "S1"
RECORDED_RUN = "R1"


# ============================================================================
# Reading the sign-off run
# ============================================================================

def row_corners():
    """{row: corners where the configuration holds it}; a row without corners holds all five."""
    corners = {}
    for config in CONFIGS:
        for spec in tomllib.loads((ROOT / config).read_text()).get("spec", []):
            corners[spec["name"]] = tuple(spec.get("corners", CORNERS))
    return corners


def row_names():
    return set(row_corners())


def where(text):
    """(corner, range, sample, other parameters) of a values.csv place.

    A place reads like 'tt lowpower=1 sample 3' or 'tt irefcase=1 lowpower=0'.
    A statistic over the samples, such as 'tt, sigma of 20 samples', gives the
    sample 'sigma'. Parameters other than lowpower come back as a sorted tuple
    of 'name=value'.
    """
    fields = text.replace(",", " ").split()
    if not fields or fields[0] not in CORNERS:
        raise ValueError(f"unknown place {text!r}")
    if fields[1:2] == ["sigma"]:
        return fields[0], None, "sigma", ()
    lowpower = None
    sample = None
    other = []
    rest = fields[1:]
    while rest:
        field = rest.pop(0)
        match = re.fullmatch(r"lowpower=([01])(?:\.0)?", field)
        if match:
            lowpower = int(match.group(1))
        elif field == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif re.fullmatch(r"[a-z]\w*=[-+\w.]+", field):
            other.append(field)
        else:
            raise ValueError(f"unknown place {text!r}")
    return fields[0], lowpower, sample, tuple(sorted(other))


def load(values):
    """{(row, corner, range, sample, other): value} of the configuration's rows."""
    names = row_names()
    table = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in names:
                continue
            number = float(record["value"])
            if not math.isfinite(number):
                raise ValueError(f"{values}: {record['row']} at {record['where']} is {record['value']}")
            table[(record["row"],) + where(record["where"])] = number
    if not table:
        raise ValueError(f"{values}: no row of the configuration")
    return table


# ============================================================================
# Picking figures
# ============================================================================

def pick_values(table, row, corner=None, lowpower=None, sampled=False):
    """Values of a row at a corner and range, at points or over samples.

    A row without a range in its place serves either range. Several values
    come back where the row runs over other parameters, such as the input
    level of the gain margin rows. row may be a tuple of rows taken together.
    """
    rows = row if isinstance(row, tuple) else (row,)
    found = []
    for (name, place, low, sample, _), entry in table.items():
        if name not in rows or (corner is not None and place != corner):
            continue
        if lowpower is not None and low not in (lowpower, None):
            continue
        if sampled != isinstance(sample, int) or sample == "sigma":
            continue
        found.append(entry)
    return found


def one(values, row):
    if len(values) > 1:
        raise ValueError(f"{row}: {len(values)} values where one was asked for")
    return values[0]


def text(number, digits=3):
    return f"{number:.{digits}g}"


def cell(table, row, corner, lowpower=None, pick=None, digits=3, corners=None):
    """A corner table's cell: the row's one value there, or the worst by pick.

    A dash stands only at a corner where the configuration does not hold the
    row (corners, from row_corners); a row missing where it is held is an error.
    """
    values = pick_values(table, row, corner, lowpower)
    if not values:
        held = corners if corners is not None else row_corners()
        for name in row if isinstance(row, tuple) else (row,):
            if corner in held.get(name, CORNERS):
                raise ValueError(f"{name}: no value at {corner} in the run")
        return "--"
    return text(pick(values) if pick else one(values, row), digits)


def sampled(table, row, pick, digits=3):
    values = pick_values(table, row, sampled=True)
    if not values:
        raise ValueError(f"{row}: no mismatch sample in the run")
    return text(pick(values), digits)


def sigma(table, row):
    for (name, _, _, sample, _), entry in table.items():
        if name == row and sample == "sigma":
            return text(entry)
    raise ValueError(f"{row}: no sigma in the run")


def decibels(number):
    return f"{number:.1f}"


def largest_magnitude(values):
    return max(values, key=abs)


# ============================================================================
# Tables
# ============================================================================

def list_table(intro, header, lines):
    out = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {entry}" for entry in line[1:]]
    return "\n".join(out) + "\n\n"


def corner_table(table, intro, columns):
    """columns: (label, row, range, pick[, digits]); a row held at tt alone shows a dash elsewhere."""
    header = ["Corner"] + [column[0] for column in columns]
    held = row_corners()
    lines = []
    for corner in CORNERS:
        line = [corner]
        for column in columns:
            _, row, lowpower, pick = column[:4]
            digits = column[4] if len(column) > 4 else 3
            line.append(cell(table, row, corner, lowpower, pick, digits, held))
        lines.append(line)
    return list_table(intro, header, lines)


def results(table):
    run = f"extracted core, run {SIGNOFF_RUN}"
    out = []
    out.append(corner_table(table, f"The loop at 10 pF is given below for each corner in both ranges "
                            f"({run}). Phase margin and bandwidth are taken at 0.9 V, and the gain "
                            "margin is the least over 0.9 V and 0.15 V from each rail. The limits are "
                            "a phase margin of at least 55 deg, a gain margin of at least 10 dB and a "
                            "bandwidth of at least 5 MHz fast and 1 MHz in low power.", [
        ("PM fast (deg)", "pm_fast", 0, None), ("PM low (deg)", "pm_low", 1, None),
        ("GM fast (dB)", "gain_margin_fast", 0, min), ("GM low (dB)", "gain_margin_low", 1, min),
        ("UGB fast (MHz)", "ugb_fast", 0, None), ("UGB low (MHz)", "ugb_low", 1, None)]))
    out.append(corner_table(table, f"The bandwidth 0.15 V from each rail at 10 pF and the loop at "
                            f"22 pF and 0.9 V are given below ({run}). The limits are 5 MHz fast and "
                            "1 MHz in low power near the rails, and at 22 pF a phase margin of at "
                            "least 45 deg and a gain margin of at least 6 dB.", [
        ("UGB 0.15 V fast (MHz)", "ugb_near_vss_fast", 0, None),
        ("UGB VDD - 0.15 V fast (MHz)", "ugb_near_vdd_fast", 0, None),
        ("UGB 0.15 V low (MHz)", "ugb_near_vss_low", 1, None),
        ("UGB VDD - 0.15 V low (MHz)", "ugb_near_vdd_low", 1, None),
        ("PM 22 pF fast (deg)", "pm_22p_fast", 0, None), ("PM 22 pF low (deg)", "pm_22p_low", 1, None),
        ("GM 22 pF fast (dB)", "gain_margin_22p_fast", 0, None),
        ("GM 22 pF low (dB)", "gain_margin_22p_low", 1, None)]))
    out.append(corner_table(table, f"Settling to 1 mV is given below ({run}): the 0.3 V to 1.3 V step, "
                            "and the 0.5 V step into 0.15 V from each rail and back with the trim at "
                            "code 31, the worse of the two signs. The limits are 1 us fast and 4 us in "
                            "low power.", [
        ("0.3 V to 1.3 V fast (us)", "settle_fast", 0, None),
        ("0.3 V to 1.3 V low (us)", "settle_low", 1, None),
        ("Into 0.15 V fast (us)", "settle_near_vss_fast", 0, max),
        ("Into VDD - 0.15 V fast (us)", "settle_near_vdd_fast", 0, max),
        ("Into 0.15 V low (us)", "settle_near_vss_low", 1, max),
        ("Into VDD - 0.15 V low (us)", "settle_near_vdd_low", 1, max)]))
    out.append(corner_table(table, f"Start-up is given below ({run}): the time after VDD crosses 1.62 V "
                            "until every branch stays within 10% of its final value (at most 20 us), with "
                            "the reference from the supply, before it, or 5 us after VDD crosses "
                            "1.62 V. A start-up of 0 us means that every branch was already within 10% "
                            "of its final value when VDD crossed 1.62 V.", [
        ("Fast (us)", "startup_fast", 0, None), ("Low (us)", "startup_low", 1, None),
        ("IREF early fast (us)", "startup_iref_early", 0, None),
        ("IREF early low (us)", "startup_iref_early", 1, None),
        ("IREF late fast (us)", "startup_iref_late", 0, None),
        ("IREF late low (us)", "startup_iref_late", 1, None)]))
    ends = ("startup_end_current", "startup_iref_early_end_current", "startup_iref_late_end_current")
    branches = ("startup_end_branches", "startup_iref_early_end_branches", "startup_iref_late_end_branches")
    out.append(corner_table(table, f"The state at the end of the supply ramp is given below ({run}), each "
                            "the worst of the three reference cases: the supply current against idle "
                            "(within 2%), the largest in magnitude, and the branches above 10 nA at the "
                            "end of the ramp or at idle but not both (none).", [
        ("End current fast (%)", ends, 0, largest_magnitude), ("End current low (%)", ends, 1, largest_magnitude),
        ("Branches fast", branches, 0, max), ("Branches low", branches, 1, max)]))
    out.append(corner_table(table, f"The static rows are given below ({run}). The follower error is the "
                            "largest of abs(V(OUT) - V(INP)) from 0.15 V to VDD - 0.15 V (at most "
                            "3 mV), the overlap the lesser tail share at VDD/2 (at least 90%), the gm "
                            "flatness the largest over the least input gm from 0.15 V to VDD - 0.15 V "
                            "(at most 1.35), and the trim range the lesser side at 0.9 V (at least "
                            "8 mV). The quiescent current, reference included, is held at tt alone (at "
                            "most 400 uA fast and 100 uA in low power), so the other corners show a "
                            "dash.", [
        ("Follower error fast (mV)", "follower_error_fast", 0, None),
        ("Follower error low (mV)", "follower_error_low", 1, None),
        ("Overlap fast (%)", "overlap", 0, None, 4), ("Overlap low (%)", "overlap_low", 1, None, 4),
        ("gm flatness fast", "gm_flatness", 0, None), ("gm flatness low", "gm_flatness", 1, None),
        ("Trim range fast (mV)", "trim_range", 0, None), ("Trim range low (mV)", "trim_range_low", 1, None),
        ("Iq fast (uA)", "iq_fast", 0, None, 4), ("Iq low (uA)", "iq_low", 1, None, 4)]))
    out.append(corner_table(table, f"The operating margins held by the project's own rows are given below "
                            f"({run}), each the least over idle and the input 0.15 V from each rail. "
                            "The limits are 50, 300 and 100 mV, each for both ranges.", [
        ("Vds - Vdsat fast (mV)", "headroom_saturation", 0, None),
        ("Vds - Vdsat low (mV)", "headroom_saturation", 1, None),
        ("GP - GN fast (mV)", "headroom_class_ab", 0, None), ("GP - GN low (mV)", "headroom_class_ab", 1, None),
        ("Under stacks fast (mV)", "headroom_stacks", 0, None),
        ("Under stacks low (mV)", "headroom_stacks", 1, None)]))
    out.append(corner_table(table, "The other margins are given below in the same way. The limits are "
                            "100, 200 and 150 mV in column order, each for both ranges.", [
        ("Wilson fast (mV)", "headroom_wilson", 0, None), ("Wilson low (mV)", "headroom_wilson", 1, None),
        ("VDD - V(IREF) fast (mV)", "headroom_reference_pin", 0, None),
        ("VDD - V(IREF) low (mV)", "headroom_reference_pin", 1, None),
        ("Folding fast (mV)", "headroom_folding", 0, None), ("Folding low (mV)", "headroom_folding", 1, None)]))
    out.append(corner_table(table, f"The bias rows and the Wilson mirror alone are given below (run "
                            f"{SIGNOFF_RUN}; the mirror is its schematic). Copies must lie within 10% of "
                            "their design currents and every Wilson-fed branch must fall by four within "
                            "10%.", [
        ("Copy error (%)", "current_accuracy", None, None), ("Range ratio error (%)", "range_ratio", None, None),
        ("Wilson Rout (Mohm)", "wilson_rout", None, None),
        ("Formula ratio", "wilson_formula_ratio", None, None)]))
    lines = [
        ["Quiescent current, fast (uA)", sampled(table, "iq_fast_mismatch", max, 4), "at most 400"],
        ["Quiescent current, low power (uA)", sampled(table, "iq_low_mismatch", max, 4), "at most 100"],
        ["Start-up, fast (us)", sampled(table, "startup_fast_mismatch", max), "at most 20"],
        ["Start-up, low power (us)", sampled(table, "startup_low_mismatch", max), "at most 20"],
        ["Overlap, both ranges, tt and ff_cold (%)", sampled(table, "overlap_mismatch", min, 5), "at least 90"],
    ]
    out.append(list_table(f"The worst of 20 fixed-seed mismatch samples at tt is given below ({run}); "
                          "the overlap takes its samples at ff_cold as well.", ["Row", "Worst", "Limit"],
                          lines))
    return "".join(out)


def trim(table):
    lines = [
        ["Offset before trim, sigma (mV)", sigma(table, "offset_untrimmed"), "reported"],
        ["Offset after trim, fast, 0.9 V (mV)", sampled(table, "trim_offset", max), "at most 0.4"],
        ["Offset after trim, low power, own code (mV)", sampled(table, "trim_offset_lowpower_code", max),
         "at most 0.4"],
        ["Offset after trim, low power, fast code held (mV)", sampled(table, "trim_offset_low", max),
         "reported"],
        ["Offset after trim, INP at 0.15 V (mV)", sampled(table, "trim_offset_near_vss", max), "reported"],
        ["Offset after trim, INP at VDD - 0.15 V (mV)", sampled(table, "trim_offset_near_vdd", max),
         "reported"],
        ["Drift to -40 C and 85 C (mV)", sampled(table, "trim_drift", max), "at most 1.0 (stretch)"],
    ]
    return list_table(f"The trimmed offsets are the worst of the 20 samples, and the untrimmed offset is "
                      f"given as the sigma of the samples (extracted core, run {SIGNOFF_RUN}).",
                      ["Figure", "Value", "Limit"], lines)


def model(folder):
    lines = []
    for corner in CORNERS:
        for lowpower in (0, 1):
            log = Path(folder) / f"{corner}_lowpower_{lowpower}.0" / "command.log"
            if not log.is_file():
                log = Path(folder) / f"{corner}_lowpower_{lowpower}" / "command.log"
            found = {}
            for line in log.read_text().splitlines():
                match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
                if match:
                    found[match.group(1)] = float(match.group(2))
            missing = [name for name in MODEL_FIGURES if name not in found]
            if missing:
                raise ValueError(f"{log}: no {missing[0]}")
            lines.append([corner, "fast" if lowpower == 0 else "low power"]
                         + [text(found[name]) for name in MODEL_FIGURES])
    header = ["Corner", "Range", "UGB model (MHz)", "UGB transistors (MHz)", "Error (%)", "PM model (deg)",
              "PM transistors (deg)", "Settling model (us)", "Settling transistors (us)", "THD model (dBc)"]
    return list_table("Model and transistors (extracted core) are compared below at every corner in both "
                      f"ranges (run {SIGNOFF_RUN}).", header, lines)


# ============================================================================
# Section 7, from the logs of the recorded-figure targets
# ============================================================================

LOG_LINE = re.compile(r"(?P<bench>\w+) (?P<corner>\w+) lowpower=(?P<lowpower>[01])(?:\.0)?: (?P<figures>.*)")


def recorded(logs):
    """{(bench, corner, range): {figure: value}} of the targets' logs."""
    runs = {}
    for log in logs:
        for line in Path(log).read_text().splitlines():
            match = LOG_LINE.fullmatch(line.strip())
            if not match:
                continue
            figures = {}
            for item in match["figures"].split(","):
                name, _, number = item.strip().partition("=")
                if not re.fullmatch(r"\w+", name) or not number:
                    raise ValueError(f"{log}: unparsed figure {item.strip()!r}")
                figures[name] = float(number)
                if not math.isfinite(figures[name]):
                    raise ValueError(f"{log}: {name} is {number}")
            runs[(match["bench"], match["corner"], int(match["lowpower"]))] = figures
    return runs


def figure(runs, bench, corner, lowpower, name):
    figures = runs.get((bench, corner, lowpower))
    if figures is None:
        raise ValueError(f"no {bench} run at {corner} lowpower={lowpower}")
    if name not in figures:
        raise ValueError(f"{bench} at {corner} lowpower={lowpower}: no {name}")
    return figures[name]


def recorded_table(runs, intro, columns, form=text):
    header = ["Corner"] + [label for label, _, _, _ in columns]
    lines = [[corner] + [form(figure(runs, bench, corner, low, name))
                         for _, bench, low, name in columns] for corner in CORNERS]
    return list_table(intro, header, lines)


def marked(name, body):
    """A table between comments that the datasheet's include options select."""
    return f".. table {name}\n\n{body}.. end {name}\n\n"


def further(runs):
    run = f"extracted core, run {RECORDED_RUN}"
    out = []
    out.append(marked("psrr", recorded_table(runs, f"Supply rejection is given below ({run}).", [
        (f"{frequency} {label} (dB)", "psrr", low, f"psrr_{key}_db")
        for low, label in ((0, "fast"), (1, "low")) for frequency, key in
        (("1 kHz", "1k"), ("100 kHz", "100k"), ("1 MHz", "1m"))], decibels)))
    resistor = max(((figure(runs, "noise", corner, low, f"res_high_po_{key}_nv"),
                     figure(runs, "noise", corner, low, f"noise_{key}_nv"), corner, low, frequency)
                    for corner in CORNERS for low in (0, 1)
                    for key, frequency in (("1k", "1 kHz"), ("100k", "100 kHz"))))
    if resistor[0] <= 0:
        raise ValueError("noise: the res_high_po resistors make no noise")
    out.append(marked("noise", recorded_table(runs, f"Noise is given below ({run}). The res_high_po "
                              f"resistors make noise in this run, at most {text(resistor[0])} nV/rtHz of "
                              f"{text(resistor[1])} nV/rtHz ({resistor[2]}, "
                              f"{'low power' if resistor[3] else 'fast'}, {resistor[4]}).", [
        ("1 kHz fast (nV/rtHz)", "noise", 0, "noise_1k_nv"), ("100 kHz fast (nV/rtHz)", "noise", 0, "noise_100k_nv"),
        ("Integrated fast (uV rms)", "noise", 0, "noise_int_uv"),
        ("1 kHz low (nV/rtHz)", "noise", 1, "noise_1k_nv"), ("100 kHz low (nV/rtHz)", "noise", 1, "noise_100k_nv"),
        ("Integrated low (uV rms)", "noise", 1, "noise_int_uv")])))
    out.append(marked("slew", recorded_table(runs, f"Slew rate and output swing are given below ({run}).", [
        (f"{label} {phrase} (V/us)" if name.startswith("slew") else f"{label} {phrase} (mV)", "slew", low, name)
        for low, phrase in ((0, "fast"), (1, "low")) for label, name in
        (("Slew rise", "slew_rise_v_us"), ("Slew fall", "slew_fall_v_us"),
         ("From VSS", "swing_low_mv"), ("From VDD", "swing_high_mv"))])))
    floor = max(figure(runs, "thd", corner, low, "thd_source_dbc") for corner in CORNERS for low in (0, 1))
    out.append(marked("thd", recorded_table(runs, f"THD on transistors is given below ({run}). The ideal "
                              f"source, resampled the same way, reads {decibels(floor)} dBc or lower at "
                              "every corner, which bounds the error of the analysis.", [
        ("Transistors fast (dBc)", "thd", 0, "thd_dbc"), ("Transistors low (dBc)", "thd", 1, "thd_dbc")],
        decibels)))
    return "".join(out)


# ============================================================================
# Main
# ============================================================================

def main():
    if len(sys.argv) < 3:
        print("usage: datasheet_tables.py RUN_FOLDER OUTPUT_FOLDER [RECORDED_LOG ...]", file=sys.stderr)
        return 2
    run, output, logs = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3:]
    try:
        table = load(run / "spec" / "values.csv")
        banner = (f".. Generated by doc/datasheet_tables.py from {run}; edit the generator, not this "
                  "file.\n\n")
        (output / "datasheet_results.rst").write_text(banner + results(table))
        (output / "datasheet_trim.rst").write_text(banner + trim(table))
        (output / "datasheet_model.rst").write_text(banner + model(run / "spec" / "model"))
        if logs:
            banner = (f".. Generated by doc/datasheet_tables.py from {', '.join(logs)}; edit the "
                      "generator, not this file.\n\n")
            (output / "datasheet_further.rst").write_text(banner + further(recorded(logs)))
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
