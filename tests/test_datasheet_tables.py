# ----------------------------------------------------------------------------
# test_datasheet_tables.py  the datasheet's tables read from run records
# ----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)


def test_place_keeps_other_parameters_apart():
    assert tables.where("ss_hot lowpower=0 rail=1") == ("ss_hot", 0, None, ("rail=1",))
    assert tables.where("tt lowpower=1 sample 3") == ("tt", 1, 3, ())
    assert tables.where("tt, sigma of 20 samples") == ("tt", None, "sigma", ())
    with pytest.raises(ValueError):
        tables.where("lukewarm lowpower=0")


def test_cell_takes_the_worst_only_when_asked():
    table = {("gain_margin_fast", "tt", 0, None, ("rail=0",)): 12.0,
             ("gain_margin_fast", "tt", 0, None, ("rail=1",)): 11.0,
             ("overlap", "tt", None, None, ()): 99.5}
    assert tables.cell(table, "gain_margin_fast", "tt", 0, min) == "11"
    with pytest.raises(ValueError):
        tables.cell(table, "gain_margin_fast", "tt", 0)
    # a row without a range in its place serves either range
    assert tables.cell(table, "overlap", "tt", 1, None, 4) == "99.5"


def test_dash_only_where_the_row_is_not_held():
    table = {("iq_fast", "tt", 0, None, ()): 300.0, ("overlap", "tt", None, None, ()): 99.5}
    held = {"iq_fast": ("tt",), "overlap": tables.CORNERS}
    assert tables.cell(table, "iq_fast", "ss_hot", 0, corners=held) == "--"
    with pytest.raises(ValueError):
        tables.cell(table, "overlap", "ss_hot", 0, corners=held)


def test_missing_samples_fail():
    table = {("iq_fast", "tt", 0, None, ()): 300.0}
    with pytest.raises(ValueError):
        tables.sampled(table, "iq_fast_mismatch", max)
    with pytest.raises(ValueError):
        tables.sigma(table, "offset_untrimmed")


def test_recorded_log_lines(tmp_path):
    log = tmp_path / "recorded.log"
    log.write_text("== psrr\n"
                   "psrr tt lowpower=0.0: psrr_1k_db=79.4, psrr_100k_db=44.4\n"
                   "Not a sign-off. Schematic of wilson_mirror\n"
                   "exit 0\n")
    runs = tables.recorded([log])
    assert tables.figure(runs, "psrr", "tt", 0, "psrr_100k_db") == 44.4
    with pytest.raises(ValueError):
        tables.figure(runs, "psrr", "tt", 1, "psrr_1k_db")
    with pytest.raises(ValueError):
        tables.figure(runs, "psrr", "tt", 0, "psrr_1m_db")
    log.write_text("psrr tt lowpower=0.0: psrr_1k_db=79.4, garbled\n")
    with pytest.raises(ValueError):
        tables.recorded([log])
    log.write_text("psrr tt lowpower=0.0: psrr_1k_db=nan\n")
    with pytest.raises(ValueError):
        tables.recorded([log])
