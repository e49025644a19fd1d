# ----------------------------------------------------------------------------
# test_decks.py  leaf cells that the pairs deck must include
# ----------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def library_cells():
    config = tomllib.loads((ROOT / "signoff" / "railbuffer.toml").read_text())
    return config["library"]["cells"]


def included_cells(deck):
    text = (ROOT / deck).read_text()
    return set(re.findall(r"^\.include cells/(\w+)\.spice", text, flags=re.M))


def test_pairs_deck_includes_every_other_leaf():
    # The drawn core's own configuration lists input_pairs alone, so the deck
    # brings in the rest itself and a leaf left out breaks that run only.
    missing = set(library_cells()) - {"input_pairs"} - included_cells("benches/pairs.sp")
    assert not missing


def test_library_lists_every_cell_file():
    files = {path.stem for path in (ROOT / "cells").glob("*.spice")} - {"railbuffer"}
    assert files == set(library_cells())


def test_schematic_core_lists_the_same_cells():
    config = tomllib.loads((ROOT / "benches" / "schematic_core.toml").read_text())
    assert config["library"]["cells"] == library_cells()
