# ----------------------------------------------------------------------------
# trim.py  offset trim code search for bench and tester
# ----------------------------------------------------------------------------
"""Offset trim procedure.

The same code serves the ngspice benches and the production tester: both hand
in a function measure(sign, magnitude) that returns the offset V(OUT) - V(INP)
in volts for one trim code.  A code is (sign, magnitude) with sign 0 or 1 and
magnitude 0 to 31, and its signed value is +magnitude for sign 0 and
-magnitude for sign 1.  Sign 0 raises the offset by magnitude x LSB.

The trim register holds one code per range, so the procedure runs once with
RANGE low (fast) and once with RANGE high (low power).  A range is named by
its RANGE level, 0 or 1.
"""

import math
import re
from dataclasses import dataclass

SIGNS = (0, 1)
MAGNITUDES = range(32)
CODES = [(sign, magnitude) for sign in SIGNS for magnitude in MAGNITUDES]
FULL_SCALE = MAGNITUDES[-1]
RANGES = {0: "fast", 1: "low-power"}

ZERO_MATCH = 0.1      # LSB, largest +0 to -0 difference
STEP_SPREAD = 0.5     # fitted step within this share of the design LSB
RESIDUAL = 2.0        # LSB, largest distance of a code from the fitted line

_NUMBER = re.compile(
    r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)", re.IGNORECASE)


class TrimRecordError(ValueError):
    """The record of one part cannot be trusted, so no code is chosen."""


@dataclass(frozen=True)
class TrimResult:
    sign: int
    magnitude: int
    code: int
    offset: float
    untrimmed: float
    step: float
    verdict: str
    meets_limit: bool


@dataclass(frozen=True)
class RangeTrim:
    fast: TrimResult
    lowpower: TrimResult


def signed_code(sign, magnitude):
    return -magnitude if sign else magnitude


# ----------------------------------------------------------------------------
# Procedure
# ============================================================================

def trim(measure, lsb, limit=0.4e-3):
    """Measure every code (sign 0 then sign 1, magnitude 0 to 31) and trim."""
    table = {}
    for sign, magnitude in CODES:
        table[(sign, magnitude)] = measure(sign, magnitude)
    return trim_from_table(table, lsb, limit)


def trim_from_table(table, lsb, limit=0.4e-3):
    """Trim from a dict {(sign, magnitude): offset in volts}."""
    lsb = _positive("design LSB", lsb)
    limit = _positive("limit", limit)
    offsets = _check_record(table)

    # +0 and -0 are one point
    plus_zero, minus_zero = offsets.pop((0, 0)), offsets.pop((1, 0))
    if abs(plus_zero - minus_zero) > ZERO_MATCH * lsb:
        raise TrimRecordError(f"+0 and -0 differ by {abs(plus_zero - minus_zero) * 1e6:.1f} uV, "
                              f"more than {ZERO_MATCH:g} LSB")
    points = {0: ((0, 0), 0.5 * (plus_zero + minus_zero))}
    for (sign, magnitude), offset in offsets.items():
        points[signed_code(sign, magnitude)] = ((sign, magnitude), offset)

    intercept, step = _fit_line(points)
    if step <= 0:
        raise TrimRecordError(f"fitted step is {step * 1e6:.1f} uV, the trim "
                              "moves the offset the wrong way")
    if abs(step - lsb) > STEP_SPREAD * lsb:
        raise TrimRecordError(f"fitted step {step * 1e6:.1f} uV is more than "
                              f"{STEP_SPREAD:.0%} from the {lsb * 1e6:.1f} uV design LSB")
    for code, (_, offset) in sorted(points.items()):
        residual = offset - (intercept + step * code)
        if abs(residual) > RESIDUAL * lsb:
            raise TrimRecordError(f"code {code:+d} lies {residual / lsb:+.2f} LSB "
                                  f"from the fitted line, beyond {RESIDUAL:g} LSB")

    # least offset, then smaller magnitude
    code = min(points, key=lambda value: (abs(points[value][1]), abs(value), value < 0))
    (sign, magnitude), offset = points[code]
    if magnitude == FULL_SCALE and abs(offset) > limit:
        verdict = "out_of_range"
    else:
        verdict = "trimmed"
    return TrimResult(sign=sign, magnitude=magnitude, code=code, offset=offset,
                      untrimmed=points[0][1], step=step, verdict=verdict,
                      meets_limit=abs(offset) <= limit)


def trim_ranges(measure, lsb, limit=0.4e-3, first=0):
    """Trim both ranges with measure(lowpower, sign, magnitude), starting with range first."""
    if first not in RANGES:
        raise ValueError(f"first range must be 0 or 1, got {first!r}")
    tables = {}
    for lowpower in (first, 1 - first):
        tables[lowpower] = {(sign, magnitude): measure(lowpower, sign, magnitude)
                            for sign, magnitude in CODES}
    return trim_ranges_from_tables(tables, lsb, limit)


def trim_ranges_from_tables(tables, lsb, limit=0.4e-3):
    """Trim from {lowpower: {(sign, magnitude): offset in volts}}.

    A bad record in either range rejects the part, so no code of either range
    is written and the register is never left half trimmed.
    """
    unknown = [key for key in tables if key not in RANGES]
    if unknown:
        raise TrimRecordError(f"record holds ranges other than 0 and 1: {unknown}")
    results = {}
    for lowpower, name in RANGES.items():
        if not tables.get(lowpower):
            raise TrimRecordError(f"record holds no {name} range")
        try:
            results[lowpower] = trim_from_table(tables[lowpower], lsb, limit)
        except TrimRecordError as error:
            raise TrimRecordError(f"{name} range: {error}") from error
    return RangeTrim(fast=results[0], lowpower=results[1])


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, got {value!r}") from error
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return number


def _check_record(table):
    unknown = [key for key in table if key not in CODES]
    if unknown:
        raise TrimRecordError(f"record holds codes outside the range: {sorted(map(repr, unknown))}")
    missing = [key for key in CODES if key not in table or table[key] is None]
    if missing:
        raise TrimRecordError(f"record misses {len(missing)} codes, first {missing[0]}")

    offsets = {}
    for key in CODES:
        try:
            value = float(table[key])
        except (TypeError, ValueError) as error:
            raise TrimRecordError(f"code {key}: offset {table[key]!r} is not a number") from error
        if not math.isfinite(value):
            raise TrimRecordError(f"code {key}: offset is {value}")
        offsets[key] = value
    return offsets


def _fit_line(points):
    codes = list(points)
    values = [points[code][1] for code in codes]
    code_mean = sum(codes) / len(codes)
    value_mean = sum(values) / len(values)
    spread = sum((code - code_mean) ** 2 for code in codes)
    step = sum((code - code_mean) * (value - value_mean)
               for code, value in zip(codes, values)) / spread
    return value_mean - step * code_mean, step


# ----------------------------------------------------------------------------
# Record files
# ============================================================================

def read_record(path):
    """Read a record file, one 'sign magnitude offset_volts' line a code.

    Lines starting with '#' and blank lines are skipped.  Any other line that
    does not hold exactly one valid code and one number raises TrimRecordError.
    """
    table = {}
    for where, fields in _record_lines(path, 3):
        _add_reading(table, where, fields)
    return table


def read_range_record(path):
    """Read a two-range record, one 'range sign magnitude offset_volts' line a code.

    The range is the RANGE level (0 fast, 1 low power), and the ranges may come
    in either order.  Returns {lowpower: {(sign, magnitude): offset}}.
    """
    tables = {}
    for where, fields in _record_lines(path, 4):
        if fields[0] not in ("0", "1"):
            raise TrimRecordError(f"{where}: garbled range {fields[0]!r}")
        _add_reading(tables.setdefault(int(fields[0]), {}), where, fields[1:])
    return tables


def _record_lines(path, width):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except UnicodeDecodeError as error:
        raise TrimRecordError(f"{path}: not a plain ascii record") from error

    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != width:
            raise TrimRecordError(f"{path}:{number}: garbled line {text!r}")
        yield f"{path}:{number}", fields


def _add_reading(table, where, fields):
    sign, magnitude, offset = fields
    if sign not in ("0", "1") or not magnitude.isdigit() or not _NUMBER.fullmatch(offset):
        raise TrimRecordError(f"{where}: garbled line {' '.join(fields)!r}")
    key = (int(sign), int(magnitude))
    if key not in CODES:
        raise TrimRecordError(f"{where}: magnitude {magnitude} out of range")
    if key in table:
        raise TrimRecordError(f"{where}: code {key} given twice")
    table[key] = float(offset)
