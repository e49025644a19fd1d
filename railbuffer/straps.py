# ----------------------------------------------------------------------------
# straps.py  strap resistance match of the drawn input stage
# ----------------------------------------------------------------------------

import math
import re
import sys

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg

# ============================================================================
# Layers, resistances and matched devices
# ============================================================================

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
REQUIRED = ("diff", "poly", "licon", "li", "mcon", "met1", "via1", "met2")
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# Typical figures of the kit's Magic technology file for sky130A, resistance
# section (given there in milliohm).
SHEET = {                      # ohm per square
    "li":    12.8,
    "met1":  0.125,
    "met2":  0.125,
    "met3":  0.047,
}
CUT = {                        # ohm per cut
    "licon_n": 185.0,
    "licon_p": 585.0,
    "mcon":    9.3,
    "via1":    4.5,
    "via2":    3.41,
}

# cut layer: lower and upper conductor
STACK = (("mcon", "li", "met1"), ("via1", "met1", "met2"), ("via2", "met2", "met3"))
CONDUCTORS = ("li", "met1", "met2", "met3")

MESH_STEP = 0.1                # um, longest side of a mesh cell

# (kind, gate, drain, source) of both devices, and the strips compared. The
# tail mirrors' drains are different nets by design (the diode's on its gate,
# the mirror's on the common source), so only their sources are compared.
GROUPS = {
    "n_pair": (("nmos", "INN", "DN1", "NS"),  ("nmos", "INP", "DN2", "NS"),  ("source", "drain")),
    "p_pair": (("pmos", "INN", "DP1", "PS"),  ("pmos", "INP", "DP2", "PS"),  ("source", "drain")),
    "n_tail": (("nmos", "IBN", "NS",  "VSS"), ("nmos", "IBN", "IBN", "VSS"), ("source",)),
    "p_tail": (("pmos", "IBP", "PS",  "VDD"), ("pmos", "IBP", "IBP", "VDD"), ("source",)),
}


# ============================================================================
# Reading and nets
# ============================================================================

def _inside(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for part in db.Region(polygon).decompose_trapezoids_to_region().each():
        return part.bbox().center()
    raise ValueError("empty polygon")


def _read(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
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
        flat[name] = db.Region(top.begin_shapes_rec(index)).merged()
        if name in REQUIRED and flat[name].is_empty():
            raise ValueError(f"layer {name} ({layer}/{datatype}) is empty in {path}")

    # nets by label
    strips = regions["diff"] - regions["poly"]
    l2n.register(strips, "sd")
    regions["sd"] = strips
    chain = [strips, regions["licon"], regions["li"], regions["mcon"], regions["met1"],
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


class _Index:
    """Polygons of one layer, found by a point."""

    BUCKET = 2000              # dbu

    def __init__(self, polygons):
        self.polygons = list(polygons)
        self.buckets = {}
        for number, polygon in enumerate(self.polygons):
            box = polygon.bbox()
            for i in range(box.left // self.BUCKET, box.right // self.BUCKET + 1):
                for j in range(box.bottom // self.BUCKET, box.top // self.BUCKET + 1):
                    self.buckets.setdefault((i, j), []).append(number)

    def find(self, point):
        for number in self.buckets.get((point.x // self.BUCKET, point.y // self.BUCKET), ()):
            polygon = self.polygons[number]
            if polygon.bbox().contains(point) and polygon.inside(point):
                return number
        return None


# ============================================================================
# Strips and their paths
# ============================================================================
# A strip is one source or drain diffusion between gates. Its own path climbs
# from its contacts through li, mcon, metal1 and the vias above, and ends on
# the first conductor that another strip also climbs to. Conductors are the
# merged shapes of a layer, so a bar joining two strips ends both paths there.

class Core:

    def __init__(self, path):
        self.path = path
        layout, l2n, regions, flat = _read(path)
        self.dbu = layout.dbu

        # strips and fingers
        self.strips = list((flat["diff"] - flat["poly"]).merged().each())
        strip_index = _Index(self.strips)

        # Keep net names only, since a net object dies with its extractor.
        self.nets = []
        self.p_type = []
        for strip in self.strips:
            net = l2n.probe_net(regions["sd"], _inside(strip))
            self.nets.append(net.name or None if net is not None else None)
            self.p_type.append(not (db.Region(strip) & flat["nwell"]).is_empty())

        self.fingers = []
        for gate in (flat["diff"] & flat["poly"]).each():
            region = db.Region(gate)
            kind = "pmos" if not (region & flat["nwell"]).is_empty() else "nmos"
            net = l2n.probe_net(regions["poly"], _inside(gate))
            gate_net = net.name or None if net is not None else None
            sides = [strip_index.find(_inside(piece))
                     for piece in db.Region(self.strips).interacting(region).each()]
            if len(sides) != 2 or None in sides:
                centre = gate.bbox().to_dtype(self.dbu).center()
                raise ValueError(f"the finger at {centre} has {len(sides)} source or drain sides")
            self.fingers.append((kind, gate_net, sides))
        if not self.fingers:
            raise ValueError(f"{path} holds no transistor")

        # conductors and the cuts between them
        self.shapes = {name: list(flat[name].each()) for name in CONDUCTORS}
        index = {name: _Index(polygons) for name, polygons in self.shapes.items()}
        self.up = {}
        for cut in flat["licon"].each():
            centre = cut.bbox().center()
            strip, upper = strip_index.find(centre), index["li"].find(centre)
            if strip is not None and upper is not None:
                self.up.setdefault(("strip", strip), []).append(("licon", cut, ("li", upper)))
        for name, lower_layer, upper_layer in STACK:
            for cut in flat[name].each():
                centre = cut.bbox().center()
                lower, upper = index[lower_layer].find(centre), index[upper_layer].find(centre)
                if lower is not None and upper is not None:
                    self.up.setdefault((lower_layer, lower), []).append((name, cut, (upper_layer, upper)))

        # conductors climbed to by each strip
        self.climbers = {}
        for strip in range(len(self.strips)):
            for shape in self._climb(("strip", strip), lambda shape: True):
                self.climbers.setdefault(shape, set()).add(strip)
        self.resistances = {}

    def _climb(self, start, follow):
        seen, stack = set(), [start]
        while stack:
            for _, _, upper in self.up.get(stack.pop(), ()):
                if upper not in seen and follow(upper):
                    seen.add(upper)
                    stack.append(upper)
        return seen

    def own(self, strip):
        """Conductors of the strip's own path."""
        return self._climb(("strip", strip), lambda shape: len(self.climbers[shape]) == 1)

    def resistance(self, strip):
        """Resistance in ohm from the strip to the conductors it shares."""
        if strip not in self.resistances:
            self.resistances[strip] = self._solve(strip)
        return self.resistances[strip]

    def _solve(self, strip):
        own = self.own(strip)
        licon = CUT["licon_p" if self.p_type[strip] else "licon_n"]
        cuts = []
        for lower in [("strip", strip)] + sorted(own):
            for name, cut, upper in self.up.get(lower, ()):
                cuts.append((CUT[name] if name != "licon" else licon, cut, lower,
                             upper if upper in own else None))
        if not any(upper is None for _, _, _, upper in cuts):
            centre = self.strips[strip].bbox().to_dtype(self.dbu).center()
            raise ValueError(f"the strip at {centre} ({self.nets[strip]}) "
                             f"shares no conductor with another strip")

        # The strip is node 0 and the shared conductors are one ground node.
        # Each cut is two half resistors in series, each half spread over the
        # cells it covers by area.
        network = _Network()
        meshes = {}
        for shape in sorted(own):
            layer, number = shape
            edges = [cut.bbox() for _, cut, lower, upper in cuts if shape in (lower, upper)]
            meshes[shape] = _Mesh(self.shapes[layer][number], edges, SHEET[layer],
                                  MESH_STEP / self.dbu, network)
        for value, cut, lower, upper in cuts:
            node = network.node()
            for end in (lower, upper):
                if end is None:
                    network.ground(node, 2.0 / value)
                elif end[0] == "strip":
                    network.join(node, 0, 2.0 / value)
                else:
                    for cell, share in meshes[end].under(cut.bbox()):
                        network.join(node, cell, 2.0 / value * share)
        return network.resistance()


# ============================================================================
# Resistive mesh
# ============================================================================

class _Network:

    def __init__(self):
        self.count = 1
        self.rows, self.columns, self.values = [], [], []

    def node(self, count=1):
        first = self.count
        self.count += count
        return first

    def join(self, first, second, conductance):
        first, second = np.broadcast_arrays(first, second)
        conductance = np.broadcast_to(conductance, first.shape)
        self.rows += [first.ravel(), second.ravel(), first.ravel(), second.ravel()]
        self.columns += [first.ravel(), second.ravel(), second.ravel(), first.ravel()]
        self.values += [conductance.ravel(), conductance.ravel(), -conductance.ravel(), -conductance.ravel()]

    def ground(self, node, conductance):
        self.rows.append(np.atleast_1d(node))
        self.columns.append(np.atleast_1d(node))
        self.values.append(np.atleast_1d(float(conductance)))

    def resistance(self):
        matrix = sparse.csc_matrix((np.concatenate(self.values).astype(float),
                                    (np.concatenate(self.rows), np.concatenate(self.columns))),
                                   shape=(self.count, self.count))
        current = np.zeros(self.count)
        current[0] = 1.0
        voltage = linalg.spsolve(matrix, current)
        if not np.all(np.isfinite(voltage)):
            raise ValueError("a strap path has no resistance solution")
        return float(voltage[0])


def _lines(stops, step):
    """Grid lines through every stop, no cell longer than step."""
    lines, widths, parents = [float(stops[0])], [], []
    for parent, (low, high) in enumerate(zip(stops, stops[1:])):
        count = max(1, math.ceil((high - low) / step - 1e-9))
        for k in range(1, count + 1):
            lines.append(low + (high - low) * k / count)
        widths += [(high - low) / count] * count
        parents += [parent] * count
    return np.array(lines), np.array(widths), np.array(parents)


class _Mesh:
    """Cells of one polygon on a rectilinear grid through its edges and its cuts."""

    def __init__(self, polygon, cuts, sheet, step, network):
        box = polygon.bbox()
        xs, ys = {box.left, box.right}, {box.bottom, box.top}
        for hole in range(-1, polygon.holes()):
            for point in (polygon.each_point_hull() if hole < 0 else polygon.each_point_hole(hole)):
                xs.add(point.x)
                ys.add(point.y)
        for cut in cuts:
            xs.update(min(max(x, box.left), box.right) for x in (cut.left, cut.right))
            ys.update(min(max(y, box.bottom), box.top) for y in (cut.bottom, cut.top))
        xs, ys = sorted(xs), sorted(ys)

        # coarse cells are wholly in or out of a Manhattan polygon
        doubled = polygon.transformed(db.ICplxTrans(2.0))
        coarse = np.array([[doubled.inside(db.Point(x0 + x1, y0 + y1)) for y0, y1 in zip(ys, ys[1:])]
                           for x0, x1 in zip(xs, xs[1:])], dtype=bool)
        self.xlines, self.widths, xparents = _lines(xs, step)
        self.ylines, self.heights, yparents = _lines(ys, step)
        self.inside = coarse[np.ix_(xparents, yparents)]
        self.numbers = np.full(self.inside.shape, -1)
        count = int(self.inside.sum())
        self.numbers[self.inside] = network.node(count) + np.arange(count)

        # neighbours
        w, h = np.meshgrid(self.widths, self.heights, indexing="ij")
        both = self.inside[:-1, :] & self.inside[1:, :]
        conductance = h[:-1, :] / (sheet * (w[:-1, :] + w[1:, :]) / 2.0)
        network.join(self.numbers[:-1, :][both], self.numbers[1:, :][both], conductance[both])
        both = self.inside[:, :-1] & self.inside[:, 1:]
        conductance = w[:, :-1] / (sheet * (h[:, :-1] + h[:, 1:]) / 2.0)
        network.join(self.numbers[:, :-1][both], self.numbers[:, 1:][both], conductance[both])

    def under(self, box):
        """(cell, share of the cut's area) for the cells under a cut."""
        i0, i1 = np.searchsorted(self.xlines, [box.left, box.right])
        j0, j1 = np.searchsorted(self.ylines, [box.bottom, box.top])
        i1, j1 = min(i1, len(self.widths)), min(j1, len(self.heights))
        inside = self.inside[i0:i1, j0:j1]
        area = np.outer(self.widths[i0:i1], self.heights[j0:j1])[inside]
        if area.sum() <= 0:
            return []
        return list(zip(self.numbers[i0:i1, j0:j1][inside], area / area.sum()))


# ============================================================================
# Devices and groups
# ============================================================================

def device_strips(core, device):
    """{"source": strips, "drain": strips} of one matched device."""
    kind, gate, drain, source = device
    found = {"source": set(), "drain": set()}

    # A shorted dummy never matches, since a device's drain and source differ.
    for finger_kind, gate_name, sides in core.fingers:
        names = [core.nets[side] for side in sides]
        if finger_kind != kind or gate_name != gate or sorted(names, key=str) != sorted([drain, source]):
            continue
        for side, name in zip(sides, names):
            found["source" if name == source else "drain"].add(side)
    if not found["source"]:
        raise ValueError(f"no {kind} with gate {gate}, drain {drain} and source {source} in the layout")
    return found


def quantile_gap(first, second):
    """Largest difference between the quantiles of two sets of values.

    With equal counts this pairs the k-th smallest of one set with the k-th
    smallest of the other. It is never below the Hausdorff distance of the two
    sets and is zero only if they hold the same values equally often.
    """
    first, second = sorted(first), sorted(second)
    m, n = len(first), len(second)
    total = m * n // math.gcd(m, n)
    return max(abs(first[k * m // total] - second[k * n // total]) for k in range(total))


def measure(core, groups=GROUPS):
    """{group_role_mohm: quantile gap of path resistance}, and the largest."""
    if not isinstance(core, Core):
        core = Core(core)

    # every finger on a matched gate must belong to a matched device
    allowed = {}
    for first, second, _ in groups.values():
        for kind, gate, drain, source in (first, second):
            allowed.setdefault((kind, gate), []).append(sorted([drain, source]))
    for kind, gate, sides in core.fingers:
        names = sorted((core.nets[side] for side in sides), key=str)
        if names not in allowed.get((kind, gate), [names]):
            centre = core.strips[sides[0]].bbox().to_dtype(core.dbu).center()
            raise ValueError(f"the {kind} finger with gate {gate} near {centre} has sides {names}, "
                             f"not those of a matched device")

    result = {}
    for group, (first, second, roles) in groups.items():
        strips = device_strips(core, first), device_strips(core, second)
        for role in roles:
            values = []
            for device, found in zip((first, second), strips):
                if not found[role]:
                    raise ValueError(f"the {device[0]} with gate {device[1]} has no {role} strip")
                values.append([core.resistance(strip) for strip in sorted(found[role])])
            result[f"{group}_{role}_mohm"] = 1000.0 * quantile_gap(*values)
    result["strap_mismatch_mohm"] = max(result.values())
    if not all(math.isfinite(value) for value in result.values()):
        raise ValueError("a strap resistance is not finite")
    return result


# ============================================================================
# Extracted netlist
# ============================================================================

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


def check_netlist(core, netlist):
    """Fail unless the extracted netlist has exactly one transistor a finger of the GDS."""
    if not isinstance(core, Core):
        core = Core(core)
    drawn, extracted = len(core.fingers), netlist_fingers(netlist)
    if drawn != extracted:
        raise ValueError(f"{core.path} has {drawn} fingers and {netlist} {extracted} transistors")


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
        core = Core(argv[1])
        if len(argv) == 4:
            check_netlist(core, argv[3])
        result = measure(core)
    except ValueError as error:
        print(f"strap check: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
