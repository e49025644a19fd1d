# ----------------------------------------------------------------------------
# datasheet_tables.py  generates the datasheet's result tables from a run
# ----------------------------------------------------------------------------
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CONFIGS = ("signoff/railbuffer.limits.toml", "signoff/railbuffer.toml")
MODEL_FIGURES = ("model_ugb_mhz", "transistor_ugb_mhz", "ugb_error_pct", "model_pm_deg",
                 "transistor_pm_deg", "model_settle_us", "transistor_settle_us", "thd_dbc")


# ============================================================================
# Reading
# ============================================================================

def figures_of_rows():
    rows = {}
    for config in CONFIGS:
        for spec in tomllib.loads((ROOT / config).read_text()).get("spec", []):
            rows[spec["name"]] = spec["figure"]
    return rows


def where(text):
    """(corner, range, sample, other parameters) of a values.csv place.

    A place reads like 'tt lowpower=1 sample 3' or 'tt irefcase=1 lowpower=0'.
    A statistic over the samples, such as 'tt, sigma of 20 samples', gives the
    sample 'sigma'. Parameters other than lowpower come back as a sorted tuple
    of 'name=value', so that a row run with the common mode at a rail is kept
    apart from the row of the same figure at idle.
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
    rows = figures_of_rows()
    table = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in rows:
                continue
            corner, lowpower, sample, other = where(record["where"])
            key = (rows[record["row"]], corner, lowpower, sample, other)
            table[key] = float(record["value"])
    if not table:
        raise ValueError(f"{values}: no row of the configuration")
    return table


# ============================================================================
# Tables
# ============================================================================

def value(table, figure, corner, lowpower, digits=3):
    for key in ((figure, corner, lowpower, None, ()), (figure, corner, None, None, ())):
        if key in table:
            return f"{table[key]:.{digits}g}"
    return "--"


def sampled(table, figure, lowpower, pick):
    values = [entry for (name, corner, low, sample, other), entry in table.items()
              if name == figure and isinstance(sample, int) and low in (lowpower, None)
              and not other]
    return f"{pick(values):.3g}" if values else "--"


def sigma(table, figure):
    key = (figure, "tt", None, "sigma", ())
    return f"{table[key]:.3g}" if key in table else "--"


def list_table(intro, header, lines):
    text = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for index, line in enumerate([header] + lines):
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n\n"


def corner_table(table, intro, columns):
    header = ["Corner"] + [label for label, _, _ in columns]
    lines = [[corner] + [value(table, figure, corner, low) for _, figure, low in columns] for corner in CORNERS]
    return list_table(intro, header, lines)


def results(table):
    out = []
    out.append(corner_table(table, "The loop and the large-signal rows are given below for each corner, "
                            "in both ranges (extracted core, run S1). The limits are a phase margin of "
                            "at least 55 deg, a bandwidth of at least 5 MHz fast and 1 MHz in low power, "
                            "settling within 1 us fast and 4 us in low power, and start-up within 20 us. "
                            "A start-up of 0 us means that every branch was already within 10% of its "
                            "final value when VDD crossed 1.62 V.", [
        ("PM fast (deg)", "loop.pm_deg", 0), ("PM low (deg)", "loop.pm_deg", 1),
        ("UGB fast (MHz)", "loop.ugb_mhz", 0), ("UGB low (MHz)", "loop.ugb_mhz", 1),
        ("Settling fast (us)", "step.settle_us", 0), ("Settling low (us)", "step.settle_us", 1),
        ("Start-up fast (us)", "startup.settle_us", 0), ("Start-up low (us)", "startup.settle_us", 1)]))
    out.append(corner_table(table, "The static rows are given below (extracted core, run S1). The follower "
                            "error is the largest of abs(V(OUT) - V(INP)) from 0.15 V to VDD - 0.15 V "
                            "(at most 3 mV), the overlap the lesser tail share at VDD/2 (at least 90%), "
                            "and the trim range the lesser side at 0.9 V (at least 8 mV). The quiescent "
                            "current, reference included, is held at tt alone (at most 400 uA fast and "
                            "100 uA in low power), so the other corners show a dash.", [
        ("Follower error fast (mV)", "follower.error_mv", 0), ("Follower error low (mV)", "follower.error_mv", 1),
        ("Overlap (%)", "pairs.overlap_pct", 0), ("Trim range fast (mV)", "trimrange.range_mv", 0),
        ("Trim range low (mV)", "trimrange.range_mv", 1), ("Iq fast (uA)", "quiescent.iq_ua", 0),
        ("Iq low (uA)", "quiescent.iq_ua", 1)]))
    out.append(corner_table(table, "The operating margins held by the project's own rows are given below "
                            "(extracted core, run S1), each the least over idle and the input 0.15 V from "
                            "each rail. The limits are 50, 300 and 100 mV, each for both ranges. The first row "
                            "is missed at ff_hot (doc/attempts/headroom_saturation.rst).", [
        ("Vds - Vdsat fast (mV)", "headroom.sat_margin_mv", 0),
        ("Vds - Vdsat low (mV)", "headroom.sat_margin_mv", 1),
        ("GP - GN fast (mV)", "headroom.gap_mv", 0), ("GP - GN low (mV)", "headroom.gap_mv", 1),
        ("Under stacks fast (mV)", "headroom.stack_mv", 0), ("Under stacks low (mV)", "headroom.stack_mv", 1)]))
    out.append(corner_table(table, "The other margins are given below in the same way. The limits are "
                            "100, 200 and 150 mV in column order, each for both ranges.", [
        ("Wilson fast (mV)", "headroom.wilson_margin_mv", 0), ("Wilson low (mV)", "headroom.wilson_margin_mv", 1),
        ("VDD - V(IREF) fast (mV)", "headroom.iref_margin_mv", 0),
        ("VDD - V(IREF) low (mV)", "headroom.iref_margin_mv", 1),
        ("Folding fast (mV)", "headroom.fold_mv", 0), ("Folding low (mV)", "headroom.fold_mv", 1)]))
    out.append(corner_table(table, "The bias rows and the Wilson mirror alone are given below (run S1; "
                            "the mirror is its schematic). Copies must lie within 10% of their design "
                            "currents and every Wilson-fed branch must fall by four within 10%.", [
        ("Copy error (%)", "ranges.copy_error_pct", None), ("Range ratio error (%)", "ranges.ratio_error_pct", None),
        ("Wilson Rout (Mohm)", "wilson.rout_mohm", None), ("Formula ratio", "wilson.formula_ratio", None)]))
    lines = [
        ["Quiescent current, fast (uA)", sampled(table, "quiescent.iq_ua", 0, max), "400"],
        ["Quiescent current, low power (uA)", sampled(table, "quiescent.iq_ua", 1, max), "100"],
        ["Start-up, fast (us)", sampled(table, "startup.settle_us", 0, max), "20"],
        ["Start-up, low power (us)", sampled(table, "startup.settle_us", 1, max), "20"],
    ]
    out.append(list_table("The worst of 20 fixed-seed mismatch samples at tt is given below "
                          "(extracted core, run S1).", ["Row", "Worst", "Limit"], lines))
    return "".join(out)


def trim(table):
    lines = [
        ["Offset before trim, sigma (mV)", sigma(table, "trim.offset_untrimmed_mv"), "reported"],
        ["Offset after trim, fast, 0.9 V (mV)", sampled(table, "trim.offset_trimmed_mv", None, max), "0.4"],
        ["Offset after trim, low power, own code (mV)",
         sampled(table, "trim.offset_lowpower_code_mv", None, max), "0.4"],
        ["Offset after trim, low power, fast code held (mV)",
         sampled(table, "trim.offset_trimmed_low_mv", None, max), "reported"],
        ["Offset after trim, INP at 0.15 V (mV)", sampled(table, "trim.offset_near_vss_mv", None, max), "reported"],
        ["Offset after trim, INP at VDD - 0.15 V (mV)", sampled(table, "trim.offset_near_vdd_mv", None, max),
         "reported"],
        ["Drift to -40 C and 85 C (mV)", sampled(table, "trim.drift_mv", None, max), "1.0 (stretch)"],
    ]
    return list_table("The trimmed offsets are the worst of the 20 samples (the sigma for the untrimmed "
                      "offset).", ["Figure", "Value", "Limit"], lines)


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
                         + [f"{found[name]:.3g}" for name in MODEL_FIGURES])
    header = ["Corner", "Range", "UGB model (MHz)", "UGB transistors (MHz)", "Error (%)", "PM model (deg)",
              "PM transistors (deg)", "Settling model (us)", "Settling transistors (us)", "THD model (dBc)"]
    return list_table("Model and transistors (extracted core) are compared below at every corner in both "
                      "ranges (run S1).", header, lines)


def main():
    if len(sys.argv) != 3:
        print("usage: datasheet_tables.py RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        table = load(run / "spec" / "values.csv")
        banner = (f".. Generated by doc/datasheet_tables.py from {run}; edit the generator, not this "
                  "file.\n\n")
        (output / "datasheet_results.rst").write_text(banner + results(table))
        (output / "datasheet_trim.rst").write_text(banner + trim(table))
        (output / "datasheet_model.rst").write_text(banner + model(run / "spec" / "model"))
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
