# ----------------------------------------------------------------------------
# test_straps.py  source strap check on small drawn layouts
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer import straps  # noqa: E402

N_PAIR = {"n_pair": straps.PAIRS["n_pair"]}
COMMON = ("NS", "PS")
FULL = [device + (3.0,) for pair in straps.PAIRS.values() for device in pair]


# ============================================================================
# Layout drawing
# ============================================================================

def draw(path, devices, skip=None, common_label=True):
    """One finger per device, side by side, with its source strap run down.

    As in the drawn stage, a common source (NS, PS) is joined on metal2 below
    the row and carries its label there only, away from every strap.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pairs")

    def box(name, x0, y0, x1, y1):
        if name != skip:
            top.shapes(layout.layer(*straps.LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))

    def label(text, x, y, layer="met1"):
        top.shapes(layout.layer(*straps.TEXTS[layer])).insert(db.DText(text, x, y))

    def stack(x, y, cut="licon"):
        box(cut, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box("li", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    for index, (kind, gate, drain, source, strap) in enumerate(devices):
        x = index * 5.0
        if kind == "pmos":
            box("nwell", x - 1.0, -strap - 1.0, x + 3.0, 4.0)
        box("diff", x, 0, x + 1.5, 2.0)
        box("poly", x + 0.6, -0.3, x + 0.9, 2.3)
        box("poly", x + 0.5, 2.3, x + 1.0, 2.9)

        stack(x + 0.75, 2.6)
        box("met1", x + 0.55, 2.4, x + 0.95, 2.8)
        label(gate, x + 0.75, 2.6)

        stack(x + 0.3, 1.0)
        box("met1", x + 0.1, 0.8, x + 0.5, 1.2)
        label(drain, x + 0.3, 1.0)

        stack(x + 1.2, 1.0)
        box("met1", x + 1.05, -strap, x + 1.35, 2.0)
        box("via1", x + 1.125, -strap + 0.05, x + 1.275, -strap + 0.2)
        if source in COMMON:
            box("met2", x + 1.05, -12.0, x + 1.35, -strap + 0.25)
        else:
            box("met2", x + 1.05, -strap, x + 1.35, -strap + 0.25)
            label(source, x + 1.2, 1.0)

    # common source buses
    for net in COMMON:
        xs = [index * 5.0 for index, device in enumerate(devices) if device[3] == net]
        if xs:
            box("met2", xs[0] + 1.05, -12.0, xs[-1] + 1.35, -11.5)
            if common_label:
                label(net, xs[-1] + 1.2, -11.75, "met2")

    layout.write(str(path))
    return path


def pair(first, second):
    (a, b) = straps.PAIRS["n_pair"]
    return [a + (first,), b + (second,)]


# ============================================================================
# Measurement
# ============================================================================

def test_equal_straps_match(tmp_path):
    result = straps.measure(draw(tmp_path / "equal.gds", pair(3.0, 3.0)), N_PAIR)
    assert result["n_pair_um"] == pytest.approx(0.0, abs=1e-6)
    assert result["strap_mismatch_um"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(4.0, 3.0), (3.0, 4.0)])
def test_unequal_straps_caught_in_both_orders(tmp_path, first, second):
    result = straps.measure(draw(tmp_path / "unequal.gds", pair(first, second)), N_PAIR)
    assert result["n_pair_um"] == pytest.approx(1.0, abs=0.01)
    assert result["strap_mismatch_um"] == result["n_pair_um"]


def test_dummy_is_skipped(tmp_path):
    devices = pair(3.0, 3.0) + [("nmos", "VSS", "VSS", "VSS", 7.0)]
    result = straps.measure(draw(tmp_path / "dummy.gds", devices), N_PAIR)
    assert result["n_pair_um"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("layer", ["met1", "poly", "diff", "mcon"])
def test_missing_layer_fails(tmp_path, layer):
    with pytest.raises(ValueError, match=layer):
        straps.measure(draw(tmp_path / "layer.gds", pair(3.0, 3.0), skip=layer), N_PAIR)


def test_unlabelled_common_source_fails(tmp_path):
    with pytest.raises(ValueError, match="source NS"):
        straps.measure(draw(tmp_path / "unlabelled.gds", pair(3.0, 3.0), common_label=False), N_PAIR)


def test_missing_device_fails(tmp_path):
    with pytest.raises(ValueError, match="INP"):
        straps.measure(draw(tmp_path / "single.gds", pair(3.0, 3.0)[:1]), N_PAIR)


def test_wrong_kind_is_not_a_partner(tmp_path):
    devices = pair(3.0, 3.0)
    devices[1] = ("pmos",) + devices[1][1:]
    with pytest.raises(ValueError, match="nmos with gate INP"):
        straps.measure(draw(tmp_path / "kind.gds", devices), N_PAIR)


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(ValueError):
        straps.measure(tmp_path / "absent.gds", N_PAIR)


# ============================================================================
# Extracted netlist
# ============================================================================

NETLIST = """* extracted
.subckt input_pairs VDD VSS INP INN IBN IBP DN1 DN2 DP1 DP2 NS PS
X0 DN1 INN NS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X1 DN2 INP NS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
C0 NS VSS 1f
.ends
"""


def test_netlist_count_matches(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    layout = draw(tmp_path / "equal.gds", pair(3.0, 3.0))
    straps.check_netlist(layout, tmp_path / "cells.spice")


def test_netlist_count_differs(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("C0", "X2 DN1 INN NS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5\nC0"))
    layout = draw(tmp_path / "equal.gds", pair(3.0, 3.0))
    with pytest.raises(ValueError, match="3 transistors"):
        straps.check_netlist(layout, tmp_path / "cells.spice")


def test_netlist_without_cell_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("input_pairs", "other"))
    with pytest.raises(ValueError, match="no subcircuit"):
        straps.netlist_fingers(tmp_path / "cells.spice")


# ============================================================================
# Command line
# ============================================================================

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "railbuffer.straps", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_every_pair(tmp_path):
    done = run(draw(tmp_path / "full.gds", FULL))
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(lines) == {"n_pair_um", "p_pair_um", "n_tail_um", "p_tail_um", "strap_mismatch_um"}
    assert float(lines["strap_mismatch_um"]) == 0.0


def test_command_reports_the_long_strap(tmp_path):
    devices = list(FULL)
    devices[5] = devices[5][:4] + (5.0,)
    done = run(draw(tmp_path / "long.gds", devices))
    assert done.returncode == 0, done.stderr
    assert "n_tail_um = 2.0000" in done.stdout
    assert "strap_mismatch_um = 2.0000" in done.stdout


def test_command_fails_on_missing_device(tmp_path):
    done = run(draw(tmp_path / "short.gds", FULL[:-1]))
    assert done.returncode != 0
    assert "strap_mismatch_um" not in done.stdout


def test_command_fails_on_missing_file(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0


def test_command_fails_on_netlist_mismatch(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    done = run(draw(tmp_path / "full.gds", FULL), "--netlist", tmp_path / "cells.spice")
    assert done.returncode != 0
    assert "strap_mismatch_um" not in done.stdout
