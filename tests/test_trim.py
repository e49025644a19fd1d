# ----------------------------------------------------------------------------
# test_trim.py  offset trim procedure on recorded code sweeps
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer.trim import (CODES, TrimRecordError, read_range_record,  # noqa: E402
                             read_record, trim, trim_from_table, trim_ranges,
                             trim_ranges_from_tables)

CASES = ROOT / "tests" / "cases"
LSB = 0.39e-3
LIMIT = 0.4e-3


def record(name):
    return read_record(CASES / f"trim_{name}.rec")


def ranges(name):
    return read_range_record(CASES / f"trim_ranges_{name}.rec")


def table_measure(table, calls=None):
    def measure(sign, magnitude):
        if calls is not None:
            calls.append((sign, magnitude))
        return table.get((sign, magnitude))
    return measure


def ranges_measure(tables, calls):
    def measure(lowpower, sign, magnitude):
        calls.append((lowpower, sign, magnitude))
        return tables[lowpower].get((sign, magnitude))
    return measure


def test_case_files_open_with_a_description():
    for path in sorted(CASES.glob("trim_*.rec")):
        assert path.read_text().startswith("# "), path.name


# ----------------------------------------------------------------------------
# Code choice
# ============================================================================

def test_known_offset_picks_exact_code():
    # +4.1 mV: -11 leaves -0.19 mV and -10 leaves +0.20 mV, a doubled step
    # would land near -5 and a flipped sign near +11
    result = trim(table_measure(record("offset_4mv1")), LSB)
    assert (result.sign, result.magnitude, result.code) == (1, 11, -11)
    assert result.offset == pytest.approx(-0.19e-3, abs=1e-9)
    assert result.untrimmed == pytest.approx(4.1e-3, abs=1e-9)
    assert result.step == pytest.approx(LSB, rel=1e-6)
    assert result.verdict == "trimmed" and result.meets_limit


def test_measure_called_once_per_code_in_order():
    calls = []
    trim(table_measure(record("offset_4mv1"), calls), LSB)
    assert calls == CODES


@pytest.mark.parametrize("name", ["flipped_sign", "double_step"])
def test_wrong_step_rejected(name):
    with pytest.raises(TrimRecordError):
        trim_from_table(record(name), LSB, LIMIT)


def test_uneven_codes_same_result_in_both_orders():
    ascending = record("uneven_ascending")
    descending = record("uneven_descending")
    assert list(ascending) != list(descending)
    assert ascending == descending

    results = [trim_from_table(ascending, LSB, LIMIT),
               trim_from_table(descending, LSB, LIMIT),
               trim(table_measure(ascending), LSB, LIMIT),
               trim(table_measure(descending), LSB, LIMIT),
               trim_from_table(dict(reversed(list(ascending.items()))), LSB, LIMIT)]
    assert all(result == results[0] for result in results)
    assert results[0].code == -6
    assert results[0].offset == pytest.approx(-0.118e-3, abs=1e-9)


# ----------------------------------------------------------------------------
# Rejected records
# ============================================================================

def test_non_numeric_line_rejected():
    with pytest.raises(TrimRecordError, match="garbled"):
        record("garbled_text")


@pytest.mark.parametrize("name", ["nan", "missing_code"])
def test_bad_reading_rejected(name):
    table = record(name)
    with pytest.raises(TrimRecordError):
        trim_from_table(table, LSB, LIMIT)
    with pytest.raises(TrimRecordError):
        trim(table_measure(table), LSB, LIMIT)


@pytest.mark.parametrize("reading", [math.inf, math.nan, None, "open"])
def test_measure_returning_no_number_rejected(reading):
    table = record("zero_equal")
    table[(0, 5)] = reading
    with pytest.raises(TrimRecordError):
        trim(table_measure(table), LSB, LIMIT)


@pytest.mark.parametrize("line", ["0 5", "0 5 1e-3 extra", "2 5 1e-3", "0 32 1e-3",
                                  "0 -5 1e-3", "0 5 1e-3V", "0 5 0x10"])
def test_garbled_record_line_raises(tmp_path, line):
    path = tmp_path / "part.rec"
    path.write_text("# one bad line\n" + line + "\n")
    with pytest.raises(TrimRecordError):
        read_record(path)


def test_repeated_code_raises(tmp_path):
    path = tmp_path / "part.rec"
    path.write_text("# code given twice\n0 5 1e-3\n0 5 1e-3\n")
    with pytest.raises(TrimRecordError, match="twice"):
        read_record(path)


@pytest.mark.parametrize("name, accepted", [("zero_equal", True), ("zero_1uv", True),
                                            ("zero_split", False)])
def test_plus_and_minus_zero(name, accepted):
    if accepted:
        result = trim_from_table(record(name), LSB, LIMIT)
        assert result.code == -3
    else:
        with pytest.raises(TrimRecordError, match="-0"):
            trim_from_table(record(name), LSB, LIMIT)


def test_half_lsb_foldback_at_carry_accepted():
    result = trim_from_table(record("foldback_half"), LSB, LIMIT)
    assert result.code == 17
    assert result.offset == pytest.approx(45e-6, abs=1e-9)


def test_three_lsb_reversal_at_carry_rejected():
    with pytest.raises(TrimRecordError, match="fitted line"):
        trim_from_table(record("reversal_3lsb"), LSB, LIMIT)


# ----------------------------------------------------------------------------
# Verdict
# ============================================================================

@pytest.mark.parametrize("name, code", [("high_13mv", -31), ("low_13mv", 31)])
def test_offset_beyond_range_is_out_of_range(name, code):
    result = trim_from_table(record(name), LSB, LIMIT)
    assert result.code == code
    assert abs(result.offset) == pytest.approx(0.91e-3, abs=1e-9)
    assert result.verdict == "out_of_range" and not result.meets_limit


def test_offset_just_inside_range_is_trimmed():
    result = trim_from_table(record("high_11mv9"), LSB, LIMIT)
    assert result.code == -31
    assert result.offset == pytest.approx(-0.19e-3, abs=1e-9)
    assert result.verdict == "trimmed" and result.meets_limit


def test_uneven_carry_is_trimmed_within_limit():
    # -0.27 mV at +15 ties +0.27 mV at +16, the smaller magnitude wins
    result = trim_from_table(record("uneven_carry"), LSB, LIMIT)
    assert (result.sign, result.magnitude) == (0, 15)
    assert result.offset == pytest.approx(-0.27e-3, abs=1e-9)
    assert result.verdict == "trimmed" and result.meets_limit


def test_missed_limit_inside_range_is_still_trimmed():
    result = trim_from_table(record("uneven_carry"), LSB, limit=0.2e-3)
    assert result.code == 15
    assert result.verdict == "trimmed" and not result.meets_limit


# ----------------------------------------------------------------------------
# Both ranges
# ============================================================================

def test_known_offset_in_each_range_picks_exact_codes():
    # fast +4.1 mV and low power -2.5 mV: a doubled step would land near -5
    # and +3, a flipped sign near +11 and -6, the fast code kept near -11
    codes = trim_ranges_from_tables(ranges("fast_first"), LSB, LIMIT)
    assert (codes.fast.sign, codes.fast.magnitude, codes.fast.code) == (1, 11, -11)
    assert codes.fast.offset == pytest.approx(-0.19e-3, abs=1e-9)
    assert (codes.lowpower.sign, codes.lowpower.magnitude, codes.lowpower.code) == (0, 6, 6)
    assert codes.lowpower.offset == pytest.approx(-0.16e-3, abs=1e-9)
    assert codes.lowpower.untrimmed == pytest.approx(-2.5e-3, abs=1e-9)
    assert codes.lowpower.step == pytest.approx(LSB, rel=1e-6)
    assert all(result.verdict == "trimmed" and result.meets_limit
               for result in (codes.fast, codes.lowpower))


@pytest.mark.parametrize("name, message", [("lowpower_double_step", "low-power range"),
                                           ("lowpower_flipped_sign", "low-power range"),
                                           ("fast_double_step", "fast range"),
                                           ("fast_flipped_sign", "fast range")])
def test_wrong_step_in_either_range_rejected(name, message):
    with pytest.raises(TrimRecordError, match=message):
        trim_ranges_from_tables(ranges(name), LSB, LIMIT)


def test_different_codes_same_result_in_both_orders():
    fast_first = ranges("fast_first")
    lowpower_first = ranges("lowpower_first")
    assert list(fast_first) == [0, 1] and list(lowpower_first) == [1, 0]
    assert fast_first == lowpower_first

    results = [trim_ranges_from_tables(fast_first, LSB, LIMIT),
               trim_ranges_from_tables(lowpower_first, LSB, LIMIT)]
    for first in (0, 1):
        calls = []
        results.append(trim_ranges(ranges_measure(fast_first, calls), LSB, LIMIT, first=first))
        assert calls == [(first, *code) for code in CODES] + [(1 - first, *code) for code in CODES]
    assert all(result == results[0] for result in results)
    assert (results[0].fast.code, results[0].lowpower.code) == (-11, 6)


def test_ranges_match_the_single_range_procedure():
    tables = ranges("lowpower_first")
    codes = trim_ranges_from_tables(tables, LSB, LIMIT)
    assert codes.fast == trim_from_table(tables[0], LSB, LIMIT)
    assert codes.lowpower == trim_from_table(tables[1], LSB, LIMIT)


def test_garbled_lowpower_record_rejected():
    with pytest.raises(TrimRecordError, match="garbled"):
        ranges("lowpower_garbled")


@pytest.mark.parametrize("reading", ["OVLD", math.nan, None])
def test_garbled_lowpower_measurement_rejected(reading):
    tables = ranges("fast_first")
    tables[1][(0, 6)] = reading
    for first in (0, 1):
        with pytest.raises(TrimRecordError, match="low-power range"):
            trim_ranges(ranges_measure(tables, []), LSB, LIMIT, first=first)


@pytest.mark.parametrize("line", ["2 0 5 1e-3", "x 0 5 1e-3", "0 5 1e-3", "1 0 5 1e-3 extra"])
def test_garbled_range_line_raises(tmp_path, line):
    path = tmp_path / "part.rec"
    path.write_text("# one bad line\n" + line + "\n")
    with pytest.raises(TrimRecordError, match="garbled"):
        read_range_record(path)


def test_record_without_lowpower_range_rejected():
    tables = ranges("fast_first")
    del tables[1]
    with pytest.raises(TrimRecordError, match="no low-power range"):
        trim_ranges_from_tables(tables, LSB, LIMIT)
