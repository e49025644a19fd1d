# ----------------------------------------------------------------------------
# test_straps.py  strap resistance check on drawn layouts
# ----------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer import straps  # noqa: E402

N_PAIR = {"n_pair": straps.GROUPS["n_pair"]}
QUAD = ROOT / "tests" / "cases" / "strap_quad.tcl"
SHEET = straps.SHEET["met1"]
WIDTH = 0.23                   # um, strap width in both layouts


# ============================================================================
# Generator-built quad
# ============================================================================
# XMN1 (A) and XMN2 (B) as two-finger units of the kit's generator, ABBA over
# BAAB with a dummy at each row end, built once by Magic.

@pytest.fixture(scope="session")
def quad(tmp_path_factory):
    kit = os.environ.get("PDK_ROOT", "")
    magicrc = Path(kit) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not kit or not magicrc.is_file():
        pytest.fail(f"the SKY130 kit is missing (PDK_ROOT={kit!r})")
    if shutil.which("magic") is None:
        pytest.fail("Magic is not on the path")

    folder = tmp_path_factory.mktemp("quad")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(QUAD)],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    gds = folder / "strap_quad.gds"
    if not gds.is_file():
        pytest.fail(f"Magic wrote no quad:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")

    records = []
    for line in (folder / "straps.txt").read_text().split("\n"):
        if line.strip():
            row, unit, device, net, x, start, track = line.split()
            records.append({"row": row, "unit": int(unit), "device": device, "net": net,
                            "x": float(x), "start": float(start), "track": float(track)})
    return gds, records


def find(records, row, device, net):
    """First strap of a device's net in a row."""
    return next(record for record in records
                if record["row"] == row and record["device"] == device and record["net"] == net)


def modify(quad, path, change):
    gds, records = quad
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def box(name, x0, y0, x1, y1):
        top.shapes(layout.layer(*straps.LAYERS[name])).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    change(layout, top, box, records)
    layout.write(str(path))
    return path


# ============================================================================
# Quad changes
# ============================================================================
# Each change is made once on A and once on B, on translated or mirrored
# copies of one strap, so both orders give the same figure.

def extra_via(device):
    def change(layout, top, box, records):
        strap = find(records, "lower", device, "NS")
        x, y = strap["x"], strap["track"]
        box("met1", x, y - 0.13, x + 0.45, y + 0.13)
        box("via1", x + 0.275, y - 0.075, x + 0.425, y + 0.075)
    return change


def wider_strap(device):
    def change(layout, top, box, records):
        strap = find(records, "lower", device, "NS")
        box("met1", strap["x"] - WIDTH, strap["start"], strap["x"] + WIDTH, strap["track"])
    return change


def longer_drain(device):
    # The drain whose track is outermost in its row: its via moves 2 um
    # further out and metal2 returns to the track.
    row, net = {"A": ("upper", "DN1"), "B": ("lower", "DN2")}[device]

    def change(layout, top, box, records):
        strap = find(records, row, device, net)
        x, y = strap["x"], strap["track"]
        out = 2.0 if y > strap["start"] else -2.0
        via1 = layout.layer(*straps.LAYERS["via1"])
        old = db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        for shape in list(top.shapes(via1).each_overlapping(old)):
            top.shapes(via1).erase(shape)
        end = y + out + math.copysign(0.13, out)
        box("met1", x - WIDTH / 2, y, x + WIDTH / 2, end)
        box("via1", x - 0.075, y + out - 0.075, x + 0.075, y + out + 0.075)
        box("met2", x - 0.13, y, x + 0.13, end)
    return change


def joined_sources(device):
    # a metal2 bar between the strips and the tracks of the lower row, on
    # both sources there of one device
    def change(layout, top, box, records):
        ends = [record for record in records
                if record["row"] == "lower" and record["device"] == device and record["net"] == "NS"]
        y = ends[0]["start"] - 0.45
        box("met2", ends[0]["x"] - 0.13, y - 0.13, ends[-1]["x"] + 0.13, y + 0.13)
        for end in ends:
            box("via1", end["x"] - 0.075, y - 0.075, end["x"] + 0.075, y + 0.075)
    return change


def drop_layer(name):
    def change(layout, top, box, records):
        layout.clear_layer(layout.layer(*straps.LAYERS[name]))
    return change


def drop_device(device):
    def change(layout, top, box, records):
        places = [db.DPoint(record["x"], record["start"]) for record in records
                  if record["device"] == device and record["net"] == "NS"]
        for instance in list(top.each_inst()):
            bounds = instance.dbbox()
            if any(abs(bounds.center().x - place.x) < 0.01 and bounds.contains(place) for place in places):
                instance.delete()
    return change


# ============================================================================
# Quad verdicts
# ============================================================================

def test_quad_matches(quad):
    result = straps.measure(quad[0], N_PAIR)
    assert set(result) == {"n_pair_source_mohm", "n_pair_drain_mohm", "strap_mismatch_mohm"}
    assert result["strap_mismatch_mohm"] < 1e-6


def test_quad_paths_end_on_the_tracks(quad):
    core = straps.Core(quad[0])
    found = straps.device_strips(core, N_PAIR["n_pair"][0])
    assert len(found["source"]) == 4 and len(found["drain"]) == 8
    for strip in found["source"] | found["drain"]:
        assert {layer for layer, _ in core.own(strip)} == {"li", "met1"}

    # translated and mirrored copies of one source
    sources = found["source"] | straps.device_strips(core, N_PAIR["n_pair"][1])["source"]
    values = [core.resistance(strip) for strip in sources]
    assert len(values) == 8
    assert max(values) - min(values) < 1e-9


def figure(quad, tmp_path, change, role):
    result = straps.measure(modify(quad, tmp_path / "changed.gds", change), N_PAIR)
    assert result["strap_mismatch_mohm"] == result[f"n_pair_{role}_mohm"]
    return result[f"n_pair_{role}_mohm"]


@pytest.mark.parametrize("device", ["A", "B"])
def test_extra_via_caught(quad, tmp_path, device):
    # a second cut in parallel halves the via, less a little metal1
    value = figure(quad, tmp_path, extra_via(device), "source")
    assert 0.45 * straps.CUT["via1"] * 1000 < value < 0.5 * straps.CUT["via1"] * 1000


@pytest.mark.parametrize("device", ["A", "B"])
def test_wider_strap_caught(quad, tmp_path, device):
    strap = find(quad[1], "lower", device, "NS")
    length = abs(strap["track"] - strap["start"])
    value = figure(quad, tmp_path, wider_strap(device), "source")
    assert value == pytest.approx(1000 * SHEET * length / (2 * WIDTH), rel=0.15)


@pytest.mark.parametrize("device", ["A", "B"])
def test_longer_drain_caught(quad, tmp_path, device):
    value = figure(quad, tmp_path, longer_drain(device), "drain")
    assert value == pytest.approx(1000 * SHEET * 2.0 / WIDTH, rel=0.05)


@pytest.mark.parametrize("device", ["A", "B"])
def test_joined_sources_caught(quad, tmp_path, device):
    # Below the bar the strap and its track via stand in parallel with the
    # bar's via.
    strap = find(quad[1], "lower", device, "NS")
    rest = SHEET * abs(strap["track"] - strap["start"] + 0.45) / WIDTH + straps.CUT["via1"]
    saved = rest - 1.0 / (1.0 / rest + 1.0 / straps.CUT["via1"])
    value = figure(quad, tmp_path, joined_sources(device), "source")
    assert value == pytest.approx(1000 * saved, rel=0.1)


def test_both_orders_agree(quad, tmp_path):
    values = [figure(quad, tmp_path, change(device), role)
              for change, role in ((extra_via, "source"), (longer_drain, "drain")) for device in "AB"]
    assert values[0] == pytest.approx(values[1], abs=1e-6)
    assert values[2] == pytest.approx(values[3], abs=1e-6)


@pytest.mark.parametrize("layer", ["diff", "poly", "licon", "li", "mcon", "met1", "via1"])
def test_missing_layer_fails(quad, tmp_path, layer):
    with pytest.raises(ValueError, match=layer):
        straps.measure(modify(quad, tmp_path / "layer.gds", drop_layer(layer)), N_PAIR)


def test_missing_device_fails(quad, tmp_path):
    with pytest.raises(ValueError, match="gate INP"):
        straps.measure(modify(quad, tmp_path / "device.gds", drop_device("B")), N_PAIR)


def test_missing_label_fails(quad, tmp_path):
    def change(layout, top, box, records):
        texts = layout.layer(*straps.TEXTS["met3"])
        for shape in list(top.shapes(texts).each()):
            if shape.text_string == "NS":
                top.shapes(texts).erase(shape)
    with pytest.raises(ValueError, match="not those of a matched device"):
        straps.measure(modify(quad, tmp_path / "label.gds", change), N_PAIR)


# ============================================================================
# Drawn straight straps
# ============================================================================
# Every device is drawn as two fingers (drain, source, drain), one contact
# stack a strip, and a straight metal1 strap down to a via onto its net's
# metal2 track at the depth given. Tracks of nets in different columns may
# share a depth.

DEVICES = [device for first, second, _ in straps.GROUPS.values() for device in (first, second)]
DEPTHS = {"DN1": 3.0, "DN2": 3.0, "DP1": 3.0, "DP2": 3.0, "IBN": 3.0, "IBP": 3.0,
          "NS": 4.0, "PS": 5.0, "VSS": 6.0, "VDD": 7.0}
STACK_Y = 1.0                  # um, contact stack centre on every strip


def draw(path, devices=DEVICES, depths=DEPTHS, skip=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pairs")

    def box(name, x, y, half_x, half_y=None):
        if name != skip:
            half_y = half_x if half_y is None else half_y
            top.shapes(layout.layer(*straps.LAYERS[name])).insert(
                db.DBox(x - half_x, y - half_y, x + half_x, y + half_y))

    def span(name, x0, y0, x1, y1):
        if name != skip:
            top.shapes(layout.layer(*straps.LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))

    def stack(x, y):
        for name in ("licon", "li", "mcon"):
            box(name, x, y, 0.085)

    columns = {}
    for index, (kind, gate, drain, source) in enumerate(devices):
        x = index * 6.0
        if kind == "pmos":
            span("nwell", x - 1.0, -10.0, x + 3.6, 4.0)
        span("diff", x, 0.0, x + 2.6, 2.0)
        for left in (0.8, 1.6):
            span("poly", x + left, -0.2, x + left + 0.2, 2.7)
        span("poly", x + 0.8, 2.3, x + 1.8, 2.7)
        stack(x + 1.3, 2.5)
        box("met1", x + 1.3, 2.5, 0.15)
        top.shapes(layout.layer(*straps.TEXTS["met1"])).insert(db.DText(gate, x + 1.3, 2.5))

        for centre, net in ((0.4, drain), (1.3, source), (2.2, drain)):
            depth = depths[net]
            stack(x + centre, STACK_Y)
            span("met1", x + centre - WIDTH / 2, -depth - 0.075, x + centre + WIDTH / 2, STACK_Y + 0.085)
            box("via1", x + centre, -depth, 0.075)
            columns.setdefault(net, []).append(x + centre)

    for net, xs in columns.items():
        span("met2", min(xs) - 0.3, -depths[net] - 0.15, max(xs) + 0.3, -depths[net] + 0.15)
        top.shapes(layout.layer(*straps.TEXTS["met2"])).insert(db.DText(net, min(xs), -depths[net]))

    layout.write(str(path))
    return path


def test_straight_strap_known_answer(tmp_path):
    # long, so that current crowding at the two cut ends stays well below 1%
    core = straps.Core(draw(tmp_path / "straight.gds", depths=dict(DEPTHS, DN1=19.0)))
    drains = straps.device_strips(core, DEVICES[0])["drain"]
    strap = SHEET * (STACK_Y + 19.0) / WIDTH
    cuts = straps.CUT["licon_n"] + straps.CUT["mcon"] + straps.CUT["via1"]
    for strip in drains:
        assert core.resistance(strip) == pytest.approx(cuts + strap, abs=0.01 * strap)


def test_p_diffusion_contacts(tmp_path):
    core = straps.Core(draw(tmp_path / "straight.gds"))
    n_drain = min(straps.device_strips(core, DEVICES[0])["drain"])
    p_drain = min(straps.device_strips(core, DEVICES[2])["drain"])
    difference = core.resistance(p_drain) - core.resistance(n_drain)
    assert difference == pytest.approx(straps.CUT["licon_p"] - straps.CUT["licon_n"], rel=1e-6)


@pytest.mark.parametrize("first, second", [(3.0, 6.0), (6.0, 3.0)])
def test_double_length_caught_in_both_orders(tmp_path, first, second):
    depths = dict(DEPTHS, DN1=first, DN2=second)
    result = straps.measure(draw(tmp_path / "double.gds", depths=depths), N_PAIR)
    assert result["n_pair_drain_mohm"] == pytest.approx(1000 * SHEET * 3.0 / WIDTH, rel=1e-6)
    assert result["n_pair_source_mohm"] < 1e-6
    assert result["strap_mismatch_mohm"] == result["n_pair_drain_mohm"]


def test_quantile_gap():
    assert straps.quantile_gap([1.0, 1.0, 2.0], [1.0, 2.0, 2.0]) == 1.0
    assert straps.quantile_gap([1.0, 2.0], [2.0, 1.0]) == 0.0
    assert straps.quantile_gap([1.0, 3.0], [1.0, 1.0, 3.0]) == 2.0
    assert straps.quantile_gap([1.0, 1.0, 3.0, 3.0], [1.0, 3.0, 3.0, 1.0, 3.0, 1.0]) == 0.0
    assert straps.quantile_gap([5.0], [2.0, 9.0]) == 4.0


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(ValueError):
        straps.measure(tmp_path / "absent.gds", N_PAIR)


# ============================================================================
# Extracted netlist
# ============================================================================

NETLIST = """* extracted
.subckt input_pairs VDD VSS INP INN IBN IBP DN1 DN2 DP1 DP2 NS PS
""" + "".join(f"X{index} DN1 INN NS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5\n" for index in range(16)) + """C0 NS VSS 1f
.ends
"""


def test_netlist_count_matches(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    straps.check_netlist(draw(tmp_path / "full.gds"), tmp_path / "cells.spice")


def test_netlist_count_differs(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("X15 ", "X15 DN1 INN NS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5\nX16 "))
    with pytest.raises(ValueError, match="17 transistors"):
        straps.check_netlist(draw(tmp_path / "full.gds"), tmp_path / "cells.spice")


def test_netlist_without_cell_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("input_pairs", "other"))
    with pytest.raises(ValueError, match="no subcircuit"):
        straps.netlist_fingers(tmp_path / "cells.spice")


# ============================================================================
# Command line
# ============================================================================

FIGURES = {f"{group}_{role}_mohm" for group, (_, _, roles) in straps.GROUPS.items() for role in roles}


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "railbuffer.straps", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_every_figure(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    done = run(draw(tmp_path / "full.gds"), "--netlist", tmp_path / "cells.spice")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(lines) == FIGURES | {"strap_mismatch_mohm"}
    assert float(lines["strap_mismatch_mohm"]) == 0.0


def test_command_reports_the_worst_group(tmp_path):
    done = run(draw(tmp_path / "long.gds", depths=dict(DEPTHS, DN2=3.5, DP2=4.5)))
    assert done.returncode == 0, done.stderr
    lines = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert lines["n_pair_drain_mohm"] == pytest.approx(1000 * SHEET * 0.5 / WIDTH, rel=1e-3)
    assert lines["p_pair_drain_mohm"] == pytest.approx(1000 * SHEET * 1.5 / WIDTH, rel=1e-3)
    assert lines["strap_mismatch_mohm"] == lines["p_pair_drain_mohm"]


def test_command_fails_on_missing_device(tmp_path):
    done = run(draw(tmp_path / "short.gds", DEVICES[:-1]))
    assert done.returncode != 0
    assert "strap_mismatch_mohm" not in done.stdout


def test_command_fails_on_missing_file(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "strap_mismatch_mohm" not in done.stdout


def test_command_fails_on_netlist_mismatch(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("X15 ", "* X15 "))
    done = run(draw(tmp_path / "full.gds"), "--netlist", tmp_path / "cells.spice")
    assert done.returncode != 0
    assert "strap_mismatch_mohm" not in done.stdout
