# ----------------------------------------------------------------------------
# test_device_list.py  kit devices and channel lengths of the cells
# ----------------------------------------------------------------------------
import re
from pathlib import Path
from typing import NamedTuple

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"

# ============================================================================
# Devices the specification allows
# ============================================================================

KIT_PREFIX     = "sky130_fd_pr__"
MOSFETS        = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                  "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}
PASSIVES       = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po"}
MIN_LENGTH_UM  = 0.35

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)


class Device(NamedTuple):
    where: str
    cell: str
    name: str
    model: str
    parameters: dict


# ============================================================================
# Netlist reader
# ============================================================================

def length_um(text):
    """Length in um. A bare number is in um, the kit's scale, and a number
    with a SPICE suffix is in metres (350n and 0.35u are both 0.35 um)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"length {text!r} is not a number")
    value = float(match.group(1))
    if match.group(2) is None:
        return value
    return value * SUFFIXES[match.group(2).lower()] * 1e6


def statements(path):
    """(line number, text) of each statement, continuations joined, comments dropped."""
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise ValueError(f"{path.name}:{number}: continuation with nothing to continue")
            found[-1] = (found[-1][0], f"{found[-1][1]} {text[1:].strip()}")
        else:
            found.append((number, text))
    return found


def instance(where, tokens):
    """(name, model, parameters) of an X line, whose model is its last token without '='."""
    tokens = re.sub(r"\s*=\s*", "=", " ".join(tokens)).split()
    named = [index for index, token in enumerate(tokens) if "=" in token]
    first_parameter = named[0] if named else len(tokens)
    if any(index > first_parameter for index, token in enumerate(tokens) if "=" not in token):
        raise ValueError(f"{where}: a node or model follows a parameter")
    if first_parameter < 3:
        raise ValueError(f"{where}: no nodes and model")
    parameters = {}
    for token in tokens[first_parameter:]:
        key, _, value = token.partition("=")
        key = key.lower()
        if not key or not value:
            raise ValueError(f"{where}: parameter {token!r} is incomplete")
        if key in parameters:
            raise ValueError(f"{where}: parameter {key} given twice")
        parameters[key] = value
    return tokens[0], tokens[first_parameter - 1], parameters


def read_devices(paths):
    """Kit devices of every subcircuit in paths, instances of these subcircuits left out."""
    own = set()
    lines = []
    for path in paths:
        cell = None
        for number, text in statements(path):
            where = f"{path.name}:{number}"
            tokens = text.split()
            card = tokens[0].lower()
            if card == ".subckt":
                if cell is not None:
                    raise ValueError(f"{where}: .subckt inside {cell}")
                if len(tokens) < 2:
                    raise ValueError(f"{where}: .subckt without a name")
                cell = tokens[1]
                own.add(cell.lower())
            elif card == ".ends":
                if cell is None:
                    raise ValueError(f"{where}: .ends outside a subcircuit")
                cell = None
            elif cell is None:
                raise ValueError(f"{where}: {text!r} outside a subcircuit")
            elif card.startswith("x"):
                lines.append((where, cell, tokens))
            elif card.startswith("c"):
                # wire-load capacitors, plain SPICE elements
                continue
            else:
                raise ValueError(f"{where}: cannot read {text!r}")
        if cell is not None:
            raise ValueError(f"{path.name}: {cell} has no .ends")

    devices = []
    for where, cell, tokens in lines:
        name, model, parameters = instance(where, tokens)
        model = model.lower()
        if model.startswith(KIT_PREFIX):
            devices.append(Device(where, cell, name, model, parameters))
        elif model not in own:
            raise ValueError(f"{where}: {model} is neither a kit device nor a cell")
    return devices


def violations(devices):
    """(device, reason) for each device the specification does not allow."""
    found = []
    for device in devices:
        if device.model not in MOSFETS | PASSIVES:
            found.append((device, "model"))
        elif device.model in MOSFETS:
            if "l" not in device.parameters:
                raise ValueError(f"{device.where}: {device.name} has no L")
            # rounded to 1 pm, so that 350n stays equal to 0.35 through floating point
            if round(length_um(device.parameters["l"]), 6) < MIN_LENGTH_UM:
                found.append((device, "length"))
    return found


# ============================================================================
# The cells
# ============================================================================

def test_cells_use_only_allowed_devices():
    paths = sorted(CELLS.glob("*.spice"))
    assert paths, f"no netlists in {CELLS}"
    for path in paths:
        assert any(text.lower().startswith(".subckt") for _, text in statements(path)), path.name
    devices = read_devices(paths)
    assert devices, "no kit devices found"
    found = [f"{device.where} {device.name} {device.model} L={device.parameters.get('l')}: {reason}"
             for device, reason in violations(devices)]
    assert not found, "\n".join(found)


# ============================================================================
# Planted netlists
# ============================================================================

def test_short_channel_is_flagged():
    devices = read_devices([CASES / "device_list_short_length.spice"])
    assert [(device.cell, device.name) for device in devices] == [
        ("short_length_inverter", "XMP"), ("short_length_inverter", "XMN")]
    found = violations(devices)
    assert [(device.name, reason) for device, reason in found] == [("XMN", "length")]
    assert found[0][0].parameters["l"] == "0.15"


def test_model_outside_list_is_flagged():
    devices = read_devices([CASES / "device_list_wrong_model.spice"])
    assert [device.name for device in devices] == ["XR1", "XSW", "XC1"]
    found = violations(devices)
    assert [(device.name, device.model, reason) for device, reason in found] == [
        ("XSW", "sky130_fd_pr__nfet_g5v0d10v5", "model")]


# ============================================================================
# Lengths and lines
# ============================================================================

@pytest.mark.parametrize("text, expected", [
    ("0.35", 0.35), ("350n", 0.35), ("0.35u", 0.35), ("350N", 0.35), ("0.35U", 0.35),
    ("3.5e-1", 0.35), ("0.15", 0.15), ("150n", 0.15), ("4", 4.0), ("16", 16.0),
    ("0.0005m", 0.5)])
def test_length_units(text, expected):
    assert length_um(text) == pytest.approx(expected, rel=1e-12)


def leaf(folder, *body):
    path = folder / "leaf.spice"
    path.write_text("\n".join([".subckt leaf A B VSS", *body, ".ends leaf", ""]))
    return path


@pytest.mark.parametrize("length, flagged", [
    ("0.35", False), ("350n", False), ("0.35u", False), ("349n", True), ("0.349", True),
    ("0.15", True), ("1", False)])
def test_length_limit(tmp_path, length, flagged):
    path = leaf(tmp_path, f"XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L={length}")
    assert bool(violations(read_devices([path]))) == flagged


def test_passives_have_no_length_limit(tmp_path):
    path = leaf(tmp_path, "XR1 A B VSS sky130_fd_pr__res_high_po W=0.35 L=0.2",
                "XC1 A B sky130_fd_pr__cap_mim_m3_1 W=2 L=0.3",
                "C1 A VSS 2f")
    devices = read_devices([path])
    assert [device.name for device in devices] == ["XR1", "XC1"]
    assert violations(devices) == []


def test_spaced_parameters_and_lower_case(tmp_path):
    path = leaf(tmp_path, "xm1 a b vss vss SKY130_FD_PR__PFET_01V8 w = 1 l = 0.15")
    assert [reason for _, reason in violations(read_devices([path]))] == ["length"]


@pytest.mark.parametrize("line", [
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=abc",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L={lmin}",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35um",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 L=2",
    "XM1 A B W=1 VSS VSS sky130_fd_pr__nfet_01v8 L=1",
    "XM1 A B VSS VSS unknown_cell W=1 L=1",
    "XM1",
    "MM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1",
    "R1 A B 10k",
    ".param lmin=0.35"])
def test_garbled_line_raises(tmp_path, line):
    with pytest.raises(ValueError):
        violations(read_devices([leaf(tmp_path, line)]))


@pytest.mark.parametrize("text", [
    "+ A B\n.subckt leaf A B\n.ends leaf\n",
    ".subckt leaf A B\nXM1 A B B B sky130_fd_pr__nfet_01v8 W=1 L=1\n",
    "XM1 A B B B sky130_fd_pr__nfet_01v8 W=1 L=1\n",
    ".ends leaf\n",
    ".subckt leaf A B\n.subckt inner A\n.ends inner\n.ends leaf\n"])
def test_broken_structure_raises(tmp_path, text):
    path = tmp_path / "broken.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_devices([path])
