# ----------------------------------------------------------------------------
# straps.py  source strap match of the drawn input stage
# ----------------------------------------------------------------------------
"""Source strap lengths of matched devices, read from a GDS.

A strap is the metal1 shape that carries a finger's source contacts out to
its first via.  Its length is taken as area over width, where the width is
that of the metal1 over the source diffusion, so a jog or a stub counts.  A
device's strap length is the mean over its fingers, and each matched pair
reports the difference of its two devices' means in um.  Shorted dummies are
skipped.  Every net of a matched device, the common sources included, is found
by its label, so any missing layer, label or device raises ValueError.
"""

import math
import re
import sys

import klayout.db as db

# ============================================================================
# Layers and matched devices
# ============================================================================

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
REQUIRED = ("diff", "poly", "licon", "li", "mcon", "met1")
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# (kind, gate, drain, source)
PAIRS = {
    "n_pair": (("nmos", "INN", "DN1", "NS"),  ("nmos", "INP", "DN2", "NS")),
    "p_pair": (("pmos", "INN", "DP1", "PS"),  ("pmos", "INP", "DP2", "PS")),
    "n_tail": (("nmos", "IBN", "NS",  "VSS"), ("nmos", "IBN", "IBN", "VSS")),
    "p_tail": (("pmos", "IBP", "PS",  "VDD"), ("pmos", "IBP", "IBP", "VDD")),
}


# ============================================================================
# Connectivity
# ============================================================================

def _inside(polygon):
    """A point inside the polygon."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for part in db.Region(polygon).decompose_trapezoids_to_region().each():
        return part.bbox().center()
    raise ValueError("empty polygon")


def _connect(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} must hold exactly one top cell, not {len(tops)}")
    top = tops[0]

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions, flat = {}, {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            index = layout.layer(layer, datatype)
        regions[name] = l2n.make_layer(index, name)
        flat[name] = db.Region(top.begin_shapes_rec(index))
        if name in REQUIRED and flat[name].is_empty():
            raise ValueError(f"layer {name} ({layer}/{datatype}) is empty in {path}")

    source_drain = regions["diff"] - regions["poly"]
    l2n.register(source_drain, "sd")
    regions["sd"] = source_drain
    flat["sd"] = flat["diff"] - flat["poly"]
    flat["gate"] = flat["diff"] & flat["poly"]
    chain = [source_drain, regions["licon"], regions["li"], regions["mcon"], regions["met1"],
             regions["via1"], regions["met2"], regions["via2"], regions["met3"]]
    for region in chain + [regions["poly"], regions["tap"]]:
        l2n.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(regions["poly"], regions["licon"])
    l2n.connect(regions["tap"], regions["licon"])

    labelled = 0
    for name, (layer, datatype) in TEXTS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        texts = l2n.make_text_layer(index, name + "_text")
        labelled += texts.count()
        l2n.connect(regions[name], texts)
    if not labelled:
        raise ValueError(f"{path} holds no net labels")

    l2n.extract_netlist()
    return layout, l2n, regions, flat


# ============================================================================
# Fingers and straps
# ============================================================================

def _key(net):
    return None if net is None else (net.circuit().name, net.expanded_name())


def _name(net):
    return net.name or None if net is not None else None


def fingers(path):
    """Each finger as (kind, gate name, gate net, [(name, strap um, net)] for its two sides)."""
    layout, l2n, regions, flat = _connect(path)
    dbu = layout.dbu
    found = []
    for gate in flat["gate"].each():
        region = db.Region(gate)
        kind = "pmos" if not (region & flat["nwell"]).is_empty() else "nmos"
        gate_net = l2n.probe_net(regions["poly"], _inside(gate))
        sides = []
        for piece in flat["sd"].interacting(region).each():
            net = l2n.probe_net(regions["sd"], _inside(piece))
            sides.append((net, piece))
        if len(sides) != 2:
            raise ValueError(f"the finger at {gate.bbox().center()} has {len(sides)} source or drain sides")
        straps = []
        for net, piece in sides:
            length = 0.0
            if net is not None:
                metal = l2n.shapes_of_net(net, regions["met1"], True).merged()
                over = db.Region(piece)
                for shape in metal.interacting(over).each():
                    width = (db.Region(shape) & over).bbox()
                    width = min(width.width(), width.height())
                    if width > 0:
                        length += shape.area() / width * dbu
            straps.append((_name(net), length, _key(net)))
        found.append((kind, _name(gate_net), _key(gate_net), straps))
    if not found:
        raise ValueError(f"{path} holds no transistor")
    return found


def device_strap(found, device):
    """Mean source strap length of the fingers of one device."""
    kind, gate, drain, source = device
    lengths = []
    for finger_kind, gate_name, gate_key, straps in found:
        names = sorted(name or "" for name, _, _ in straps)
        if finger_kind != kind or gate_name != gate or names != sorted([drain, source]):
            continue
        if gate_key is not None and all(key == gate_key for _, _, key in straps):
            continue
        lengths.extend(length for name, length, _ in straps if name == source)
    if not lengths:
        raise ValueError(f"no {kind} with gate {gate}, drain {drain} and source {source} in the layout")
    if not all(length > 0 for length in lengths):
        raise ValueError(f"a source of the {kind} with gate {gate} has no metal1 strap")
    return sum(lengths) / len(lengths)


def measure(path, pairs=PAIRS):
    """{pair name: strap difference in um}, and the largest as strap_mismatch_um."""
    found = fingers(path)
    result = {}
    for name, (first, second) in pairs.items():
        result[name + "_um"] = abs(device_strap(found, first) - device_strap(found, second))
    result["strap_mismatch_um"] = max(result.values())
    if not all(math.isfinite(value) for value in result.values()):
        raise ValueError("a strap length is not finite")
    return result


def netlist_fingers(path, cell="input_pairs"):
    """Number of transistors in the cell of an extracted SPICE netlist."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"{path} holds no subcircuit {cell}")
    return len(re.findall(r"(?im)^x\S*\s.*\bsky130_fd_pr__[np]fet\w*", body[1]))


def check_netlist(path, netlist):
    """Fail unless the extracted netlist has exactly one transistor a finger of the GDS."""
    drawn, extracted = len(fingers(path)), netlist_fingers(netlist)
    if drawn != extracted:
        raise ValueError(f"{path} has {drawn} fingers and {netlist} {extracted} transistors")


# ============================================================================
# Command line
# ============================================================================
# The extracted netlist, where given, shows that the GDS measured is the one
# that the simulations use.

def main(argv):
    if len(argv) not in (2, 4) or (len(argv) == 4 and argv[2] != "--netlist"):
        print("usage: python -m railbuffer.straps LAYOUT.gds [--netlist EXTRACTED.spice]", file=sys.stderr)
        return 2
    try:
        if len(argv) == 4:
            check_netlist(argv[1], argv[3])
        result = measure(argv[1])
    except ValueError as error:
        print(f"strap check: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
