# ----------------------------------------------------------------------------
# loop_budget.py  loop poles and zeros from node admittances
# ----------------------------------------------------------------------------
import json
import os
import re
import sys
from pathlib import Path

import numpy as np
import scipy.linalg

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer.measure import crossover, gain_margin, tian_loop_gain  # noqa: E402
from railbuffer.rawfile import read_raw  # noqa: E402
from railbuffer.spice import joined_lines, run_deck  # noqa: E402

CENTRE = 0.9
SWEEP = "dec 40 1k 1g"
REFERENCE = 1e6

# held nodes, in the order of the admittance matrix
NODES = {
    "INN":   "inn",
    "DN1":   "xdut.dn1",
    "DN2":   "xdut.dn2",
    "DP1":   "xdut.dp1",
    "DP2":   "xdut.dp2",
    "NL":    "xdut.xsum.nl",
    "NLS":   "xdut.xsum.nls",
    "NS":    "xdut.ns",
    "PS":    "xdut.ps",
    "GN":    "xdut.gn",
    "GNS":   "xdut.xout.gns",
    "GP":    "xdut.gp",
    "GPS":   "xdut.xout.gps",
    "OUT":   "out",
    "VBCP":  "xdut.vbcp",
    "VBCN":  "xdut.vbcn",
    "VBP":   "xdut.vbp",
    "VABP":  "xdut.vabp",
    "VABPS": "xdut.vabps",
    "VABN":  "xdut.vabn",
    "VABNS": "xdut.vabns",
}
ORDER = list(NODES)

# These bias nodes stay at AC ground in the budget. Their couplings to one
# another settle within the bias tree below 1 MHz, which a lumped value at
# the reference frequency cannot follow.
GROUNDED = ("VBP", "VABP", "VABPS", "VABN", "VABNS")

# Trim code 0 with positive sign turns the DN2 side switch on and leaves TSUM
# without current, so TSUM hangs on DN2 through about 1 kohm.
JOINED = {"xdut.xtrim.tsum": "xdut.dn2"}

# network steps, each adding nodes to the one before
CORE = ["INN", "DN2", "DP2", "GN", "GNS", "GP", "GPS", "OUT"]
STEPS = [
    ("core", CORE, [("GN", "GNS"), ("GP", "GPS")]),
    ("switches", CORE, []),
    ("VBCN", CORE + ["VBCN"], []),
    ("VBCP", CORE + ["VBCN", "VBCP"], []),
    ("input side", CORE + ["VBCN", "VBCP", "DN1", "DP1", "NL", "NLS", "NS", "PS"], []),
]

TERMINALS = "dgsb"
CHARGES = [f"c{row}{column}" for row in TERMINALS for column in TERMINALS]
DEVICE_KEYS = ["gm", "gds", "gmbs", "id", "vds", "cgso", "cgdo", "cgbo", "capbd", "capbs"] + CHARGES
OVERLAPS = (("s", "cgso"), ("d", "cgdo"), ("b", "cgbo"))
JUNCTIONS = (("d", "capbd"), ("s", "capbs"))

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", text.strip(), re.I)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match[1]) * (SCALE[match[2].lower()] if match[2] else 1.0)


# ============================================================================
# Netlist
# ============================================================================

def subcircuits(text):
    found, name = {}, None
    for line in joined_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def flatten(cells, cell, nets, path, devices, capacitors):
    ports, body = cells[cell]
    local = dict(zip(ports, nets))

    def net(name):
        if name == "0":
            return "0"
        return local.get(name, ".".join(path + [name]))

    for words in body:
        if words[0][0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            model, pins = plain[-1], [net(pin) for pin in plain[:-1]]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if model in cells:
                flatten(cells, model, pins, path + [words[0]], devices, capacitors)
            elif "fet" in model:
                devices.append({"name": "m." + ".".join(path + [words[0], "m" + model]),
                                "nets": dict(zip(TERMINALS, pins))})
            elif "cap_mim" in model:
                capacitors.append({"name": "c." + ".".join(path + [words[0], "c1"]), "nets": pins,
                                   "area": spice_number(values["w"]) * spice_number(values["l"])})
        elif words[0][0] == "c":
            capacitors.append({"name": ".".join(path + [words[0]]), "nets": [net(words[1]), net(words[2])],
                               "value": spice_number(words[3].split("=")[-1])})


# ============================================================================
# ngspice
# ============================================================================

class Bench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.lowpower = int(float(os.environ.get("SIGNOFF_LOWPOWER", "0")))
        self.cload = spice_number(os.environ.get("SIGNOFF_CLOAD", "10p"))

    def run(self, name, text):
        return run_deck(self.folder, name, text)

    def raw(self, name):
        vectors, _ = read_raw(self.folder / name)
        return vectors

    def netlist_parts(self):
        text = Path(self.netlist).read_text() + (ROOT / "cells" / "railbuffer.spice").read_text()
        devices, capacitors = [], []
        pins = "vdd 0 inp inn out iref range trim5 trim4 trim3 trim2 trim1 trim0".split()
        flatten(subcircuits(text), "railbuffer", pins, ["xdut"], devices, capacitors)
        capacitors.append({"name": "cl", "nets": ["out", "0"], "value": self.cload})
        return devices, capacitors


def held_deck(bench, devices, capacitors):
    """The follower at 0.9 V with every node of NODES held for AC.

    Each node is held by a source in series with 1 F, which leaves the DC
    solution alone. INN joins OUT through 1 MH, so the two are one node at
    DC and separate ones in the sweep.
    """
    lines = ["loop budget: node admittances of the follower",
             f".include {bench.header}",
             f".include {bench.netlist}",
             f".include {ROOT / 'cells' / 'railbuffer.spice'}",
             f".include {ROOT / 'benches' / 'fixture.spice'}",
             f".param lowpower={bench.lowpower} tsign=0 tmag=0 vcm={CENTRE}",
             f".param cload={bench.cload:.6g}",
             f"vin   in    0     {CENTRE}",
             "lfb   out   inn   1meg"]
    for key in ORDER:
        lines += [f"vh{key.lower()} {NODES[key]} h{key.lower()} dc 0 ac 0",
                  f"ch{key.lower()} h{key.lower()} 0 1"]

    control = ["set filetype=binary", "op"]
    control += [f"let n_{key.lower()} = v({NODES[key]})" for key in ORDER]
    for index, device in enumerate(devices):
        control += [f"let d{index}_{key} = @{device['name']}[{key}]" for key in DEVICE_KEYS]
    for index, capacitor in enumerate(capacitors):
        if "area" in capacitor:
            control.append(f"let k{index}_c = @{capacitor['name']}[capacitance]")
    control.append("write operating.raw")

    ammeters = " ".join(f"i(vh{key.lower()})" for key in ORDER)
    for key in ORDER:
        control += [f"alter vh{key.lower()} acmag=1", f"ac {SWEEP}",
                    f"write held_{key.lower()}.raw {ammeters}",
                    f"alter vh{key.lower()} acmag=0"]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def loop_deck(bench):
    text = (ROOT / "benches" / "loop.sp").read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"\blowpower=\S+", f"lowpower={bench.lowpower}", body, count=1)
    if body.count(".include benches/fixture.spice\n") != 1:
        raise RuntimeError("benches/loop.sp does not include the fixture once")
    body = body.replace(".include benches/fixture.spice\n",
                        f".include benches/fixture.spice\n.param cload={bench.cload:.6g}\n")
    return "\n".join([title, f".include {bench.header}", f".include {bench.netlist}", body])


# ============================================================================
# Node admittances
# ============================================================================

def measured(bench):
    """Frequency and the admittance matrix Y[f, i, j], current into node i per volt on node j."""
    count = len(ORDER)
    matrix = None
    for column, key in enumerate(ORDER):
        vectors = bench.raw(f"held_{key.lower()}.raw")
        if matrix is None:
            frequency = np.real(vectors["frequency"])
            matrix = np.zeros((frequency.size, count, count), complex)
        for row, other in enumerate(ORDER):
            matrix[:, row, column] = -vectors[f"i(vh{other.lower()})"]
    return frequency, matrix


def from_devices(bench, devices, capacitors):
    """G and C between the held nodes from instance parameters, other nets at AC ground."""
    vectors = bench.raw("operating.raw")

    def value(name):
        return float(np.real(vectors[name][0]))

    index = {NODES[key]: position for position, key in enumerate(ORDER)}
    count = len(ORDER)
    conductance, capacitance = np.zeros((count, count)), np.zeros((count, count))
    table = []
    for number, device in enumerate(devices):
        p = {key: value(f"d{number}_{key}") for key in DEVICE_KEYS}
        nets = dict(device["nets"])
        # A device conducting from its netlist source to its drain reports
        # its figures the other way round.
        if p["vds"] < 0:
            nets["d"], nets["s"] = nets["s"], nets["d"]
        charge = np.array([[p[f"c{row}{column}"] for column in TERMINALS] for row in TERMINALS])
        for terminal, key in OVERLAPS:
            couple(charge, "g", terminal, p[key])
        for terminal, key in JUNCTIONS:
            couple(charge, terminal, "b", p[key])
        current = np.zeros((4, 4))
        current[0] = [p["gds"], p["gm"], -(p["gm"] + p["gds"] + p["gmbs"]), p["gmbs"]]
        current[2] = -current[0]

        held = [index.get(JOINED.get(nets[terminal], nets[terminal])) for terminal in TERMINALS]
        for row in range(4):
            for column in range(4):
                if held[row] is not None and held[column] is not None:
                    conductance[held[row], held[column]] += current[row, column]
                    capacitance[held[row], held[column]] += charge[row, column]
        if any(position is not None for position in held):
            table.append({"device": device["name"], "nets": nets, "id_ua": p["id"] * 1e6,
                          "gm_us": p["gm"] * 1e6, "gds_us": p["gds"] * 1e6, "gmbs_us": p["gmbs"] * 1e6})

    for number, capacitor in enumerate(capacitors):
        farad = value(f"k{number}_c") if "area" in capacitor else capacitor["value"]
        ends = [index.get(JOINED.get(net, net)) for net in capacitor["nets"]]
        for this, other in (ends, ends[::-1]):
            if this is not None:
                capacitance[this, this] += farad
                if other is not None:
                    capacitance[this, other] -= farad
    voltages = {key: value(f"v(n_{key.lower()})") for key in ORDER}
    return conductance, capacitance, voltages, table


def couple(matrix, first, second, farad):
    one, two = TERMINALS.index(first), TERMINALS.index(second)
    matrix[one, one] += farad
    matrix[two, two] += farad
    matrix[one, two] -= farad
    matrix[two, one] -= farad


# ============================================================================
# Networks
# ============================================================================

class Network:
    """Lumped nodes G + sC, the named nodes kept and every other one at AC ground."""

    def __init__(self, conductance, capacitance, names):
        rows = [ORDER.index(name) for name in names]
        self.names = list(names)
        self.conductance = conductance[np.ix_(rows, rows)].copy()
        self.capacitance = capacitance[np.ix_(rows, rows)].copy()

    def join(self, kept, gone):
        one, two = self.names.index(kept), self.names.index(gone)
        for matrix in (self.conductance, self.capacitance):
            matrix[one, :] += matrix[two, :]
            matrix[:, one] += matrix[:, two]
        rest = [row for row in range(len(self.names)) if row != two]
        self.names = [self.names[row] for row in rest]
        self.conductance = self.conductance[np.ix_(rest, rest)]
        self.capacitance = self.capacitance[np.ix_(rest, rest)]
        return self

    def loop_gain(self, frequency):
        admittance = self.conductance + 2j * np.pi * frequency[:, None, None] * self.capacitance
        return tian(frequency, admittance, self.names)

    def poles_and_zeros(self):
        """Poles and zeros of -V(OUT)/V(INN) with INN driven and its load on OUT, in Hz."""
        inn, out = self.names.index("INN"), self.names.index("OUT")
        rest = [row for row in range(len(self.names)) if row != inn]
        conductance = self.conductance[np.ix_(rest, rest)].copy()
        capacitance = self.capacitance[np.ix_(rest, rest)].copy()
        load = rest.index(out)
        conductance[load, load] += self.conductance[inn, inn]
        capacitance[load, load] += self.capacitance[inn, inn]
        poles = scipy.linalg.eig(conductance, -capacitance, right=False)

        count = len(rest)
        pencil_a, pencil_b = np.zeros((count + 1, count + 1)), np.zeros((count + 1, count + 1))
        pencil_a[:count, :count], pencil_b[:count, :count] = conductance, capacitance
        pencil_a[:count, count] = self.conductance[rest, inn]
        pencil_b[:count, count] = self.capacitance[rest, inn]
        pencil_a[count, load] = 1.0
        zeros = scipy.linalg.eig(pencil_a, -pencil_b, right=False)
        zeros = zeros[np.isfinite(zeros)]
        return (sorted(poles / (2 * np.pi), key=abs), sorted(zeros / (2 * np.pi), key=abs))


def figures(frequency, gain):
    ugb, margin = crossover(frequency, gain)
    f180, gm = gain_margin(frequency, gain)
    return {"ugb_mhz": ugb * 1e-6, "pm_deg": margin, "f180_mhz": f180 * 1e-6, "gm_db": gm}


def level_db(frequency, gain, at):
    return float(np.interp(np.log(at), np.log(frequency), 20 * np.log10(np.abs(gain))))


def step_network(conductance, capacitance, names, joins):
    """The named nodes, joined in pairs where asked.

    Without the input side's nodes the mirror and the tails are ideal: each
    pair's whole per-side gm (read with the tails held) drives its output-side
    folding node, where the mirror delivers the input side's half as well.
    """
    network = Network(conductance, capacitance, names)
    if "DN1" not in names:
        inn = network.names.index("INN")
        for row in range(len(network.names)):
            if row != inn:
                network.conductance[row, inn] = network.capacitance[row, inn] = 0.0
                network.conductance[inn, row] = network.capacitance[inn, row] = 0.0
        for folding, input_side in (("DN2", "DN1"), ("DP2", "DP1")):
            network.conductance[network.names.index(folding), inn] = \
                -conductance[ORDER.index(input_side), ORDER.index("INN")]
    for kept, gone in joins:
        network.join(kept, gone)
    return network


def tian(frequency, admittance, names):
    """Loop gain by Tian's method, broken between OUT and INN as in benches/loop.sp."""
    count = len(names)
    inn, out = names.index("INN"), names.index("OUT")
    system = np.zeros((frequency.size, count + 1, count + 1), complex)
    system[:, :count, :count] = admittance
    system[:, inn, count] += 1.0
    system[:, out, count] -= 1.0
    system[:, count, inn] = 1.0
    system[:, count, out] = -1.0
    probes = []
    for voltage, current in ((1.0, 0.0), (0.0, 1.0)):
        drive = np.zeros(count + 1, complex)
        drive[inn], drive[count] = current, voltage
        solved = np.linalg.solve(system, np.broadcast_to(drive, (frequency.size, count + 1))[..., None])[..., 0]
        probes += [solved[:, inn], solved[:, count]]
    return tian_loop_gain(*probes)


# ============================================================================
# Closed-form budget
# ============================================================================

def block(matrix, rows, columns):
    return float(sum(matrix[ORDER.index(row), ORDER.index(column)] for row in rows for column in columns))


def pair_of(poles):
    """The least damped complex pole pair as (natural frequency, damping)."""
    complex_poles = [pole for pole in poles if pole.imag > 1e-3 * abs(pole)]
    if not complex_poles:
        return None, None
    pole = min(complex_poles, key=lambda value: -value.real / abs(value))
    return float(abs(pole)), float(-pole.real / abs(pole))


def closed_form(conductance, capacitance, frequency):
    g = lambda rows, columns: block(conductance, rows, columns)  # noqa: E731
    c = lambda rows, columns: block(capacitance, rows, columns)  # noqa: E731
    gate, upper, mirror, folding = ["GN", "GNS"], ["GP", "GPS"], ["NL", "NLS"], ["DN2", "DP2"]
    two_pi = 2 * np.pi

    # input and Miller capacitors
    miller_n, miller_p = -c(["DN2"], ["OUT"]), -c(["DP2"], ["OUT"])
    miller = miller_n + miller_p
    gm_n, gm_p = g(["DN1"], ["INN"]), g(["DP1"], ["INN"])
    gm_in = gm_n + gm_p
    ugb = gm_in / (two_pi * miller)

    # folding nodes and cascodes
    fold_n_c, fold_p_c = c(["DN2"], ["DN2"]) - miller_n, c(["DP2"], ["DP2"]) - miller_p
    fold_n_g, fold_p_g = g(["DN2"], ["DN2"]), g(["DP2"], ["DP2"])
    cascode_p, cascode_n = -g(gate, ["DN2"]), -g(gate, ["DP2"])
    cascode, fold_g, fold_c = cascode_p + cascode_n, fold_n_g + fold_p_g, fold_n_c + fold_p_c

    # gates, class-AB control and output
    gate_c, gate_g = c(gate, gate), g(gate, gate)
    upper_c, upper_g = c(upper, upper), g(upper, upper)
    to_upper, to_gate = -g(upper, gate), -g(gate, upper)
    gm_on, gm_op = g(["OUT"], gate), g(["OUT"], upper)
    load_c = c(["OUT"], ["OUT"]) + c(["INN"], ["INN"]) - miller
    out_g = g(["OUT"], ["OUT"])

    # DC gain with GP following GN and the cascodes' own output conductance
    # boosted by the folding nodes
    follow = to_upper / upper_g
    gm_out = gm_on + follow * gm_op
    boosted = sum(g(gate, [node]) * g([node], gate) / g([node], [node]) for node in folding)
    gate_g_dc = gate_g - to_gate * follow - boosted
    gain = gm_in * gm_out / (gate_g_dc * out_g)

    # Folding nodes merged, GN and GP with their switched halves, OUT with
    # the input's load:
    #   T(s) = gm_in (gm_c Qo - s Cm Qg) / (s [Qg (s K + gd L) + Cm gm_c Qo])
    #   Qg = (Gg + s Cg)(Gp + s Cp) - g_np g_pn,  Qo = g_on (Gp + s Cp) + g_op g_pn
    #   K = Cm CL + Cd L,  L = CL + Cm
    total = load_c + miller
    spread = miller * load_c + fold_c * total
    q_gate = np.polysub(np.polymul([gate_c, gate_g], [upper_c, upper_g]), [to_gate * to_upper])
    q_out = np.array([gm_on * upper_c, gm_on * upper_g + gm_op * to_upper])
    denominator = np.polyadd(np.polymul(q_gate, [spread, fold_g * total]), miller * cascode * q_out)
    numerator = np.polysub(cascode * q_out, np.polymul([miller, 0.0], q_gate))
    poles = np.roots(denominator)
    zeros = np.roots(numerator)
    natural, zeta = pair_of(list(poles))

    s = 2j * np.pi * frequency
    dominant = two_pi * ugb / gain
    hand = gm_in * np.polyval(numerator, s) / ((s + dominant) * np.polyval(denominator, s))

    # mirror through its diode loop, DP1 following
    mirror_g = g(mirror, mirror) - g(mirror, ["DP1"]) * g(["DP1"], mirror) / g(["DP1"], ["DP1"])
    mirror_c = c(mirror, mirror)

    real_pole = [pole for pole in poles if abs(pole.imag) <= 1e-3 * abs(pole)]
    upper_pole = upper_g / (two_pi * upper_c)
    result = {
        "miller_n_pf": miller_n * 1e12, "miller_p_pf": miller_p * 1e12,
        "gm_n_us": gm_n * 1e6, "gm_p_us": gm_p * 1e6, "gm_in_us": gm_in * 1e6,
        "cascode_p_us": cascode_p * 1e6, "cascode_n_us": cascode_n * 1e6,
        "fold_n_c_ff": fold_n_c * 1e15, "fold_p_c_ff": fold_p_c * 1e15,
        "fold_n_g_us": fold_n_g * 1e6, "fold_p_g_us": fold_p_g * 1e6,
        "gate_c_ff": gate_c * 1e15, "gate_g_us": gate_g * 1e6,
        "upper_c_ff": upper_c * 1e15, "upper_g_us": upper_g * 1e6,
        "class_ab_to_gp_us": to_upper * 1e6, "class_ab_to_gn_us": to_gate * 1e6,
        "gm_on_us": gm_on * 1e6, "gm_op_us": gm_op * 1e6,
        "load_c_pf": load_c * 1e12, "out_g_us": out_g * 1e6,
        "gp_follows": follow, "gm_out_dc_us": gm_out * 1e6, "gate_g_dc_us": gate_g_dc * 1e6,
        "mirror_g_us": mirror_g * 1e6, "mirror_c_ff": mirror_c * 1e15,
        "ugb_mhz": ugb * 1e-6,
        "gain_db": 20 * np.log10(gain),
        "dominant_hz": dominant / two_pi,
        "miller_n_mhz": fold_n_g / (two_pi * (miller_n + fold_n_c)) * 1e-6,
        "miller_p_mhz": fold_p_g / (two_pi * (miller_p + fold_p_c)) * 1e-6,
        "gp_pole_mhz": upper_pole * 1e-6,
        "gp_zero_mhz": upper_pole * (1 + follow * gm_op / gm_on) * 1e-6,
        "gp_loop_pole_mhz": float(-real_pole[0].real) / two_pi * 1e-6 if real_pole else float("nan"),
        "pair_mhz": natural / two_pi * 1e-6,
        "pair_zeta": zeta,
        "zero_rhp_mhz": float(max(zeros.real)) / two_pi * 1e-6,
        "zeros_lhp_mhz": sorted(float(-zero.real) / two_pi * 1e-6 for zero in zeros if zero.real < 0),
        "mirror_pole_mhz": mirror_g / (two_pi * mirror_c) * 1e-6,
        "plateau_db": level_db(frequency, hand, natural / two_pi),
    }
    for name in ("NS", "PS", "VBCP", "VBCN", "GNS", "GPS", "DN1", "DP1"):
        result[f"{name.lower()}_pole_mhz"] = g([name], [name]) / (two_pi * c([name], [name])) * 1e-6
    result["vbcp_share"] = -c(["VBCP"], ["DN2"]) / c(["VBCP"], ["VBCP"])
    result["vbcn_share"] = -c(["VBCN"], ["DP2"]) / c(["VBCN"], ["VBCN"])
    result.update({f"hand_{key}": value for key, value in figures(frequency, hand).items()})
    return result


def low_end(frequency, gain):
    """DC gain (dB) and dominant pole (Hz) of one pole through the lowest point."""
    phase = -np.angle(gain[0])
    pole = frequency[0] / np.tan(phase)
    return float(20 * np.log10(np.abs(gain[0]) * np.hypot(1.0, frequency[0] / pole))), float(pole)


# ============================================================================
# Report
# ============================================================================

def node_table(conductance, capacitance, device_g, device_c, miller):
    rows = []
    for key in ORDER:
        if key in GROUNDED:
            continue
        at = ORDER.index(key)
        shift = miller.get(key, 0.0)
        rows.append({"node": key,
                     "c_ff": (capacitance[at, at] - shift) * 1e15,
                     "c_devices_ff": (device_c[at, at] - shift) * 1e15,
                     "g_us": conductance[at, at] * 1e6,
                     "g_devices_us": device_g[at, at] * 1e6,
                     "pole_mhz": conductance[at, at] / (2 * np.pi * capacitance[at, at]) * 1e-6})
    return rows


def lumped_spread(frequency, admittance, conductance, capacitance, upper=100e6):
    """Largest change of each kept node's own admittance from its lumped value, up to upper."""
    spread = {}
    band = frequency <= upper
    for key in ORDER:
        if key in GROUNDED or key == "INN":
            continue
        at = ORDER.index(key)
        lumped = conductance[at, at] + 2j * np.pi * frequency[band] * capacitance[at, at]
        spread[key] = float(np.max(np.abs(admittance[band, at, at] / lumped - 1)))
    return spread


def main():
    bench = Bench()
    devices, capacitors = bench.netlist_parts()
    bench.run("held", held_deck(bench, devices, capacitors))
    bench.run("loop_transistor", loop_deck(bench))

    frequency, admittance = measured(bench)
    device_g, device_c, voltages, table = from_devices(bench, devices, capacitors)
    if abs(voltages["OUT"] - CENTRE) > 10e-3:
        raise RuntimeError(f"OUT sits at {voltages['OUT']:.4f} V, see held.log")
    at = int(np.argmin(np.abs(frequency - REFERENCE)))
    conductance = np.real(admittance[at])
    capacitance = np.imag(admittance[at]) / (2 * np.pi * frequency[at])

    vectors = bench.raw("loop.raw")
    bench_gain = tian_loop_gain(*(vectors[key] if key in vectors else vectors[f"{kind}({key})"]
                                  for key, kind in (("vx1", "v"), ("ix1", "i"), ("vx2", "v"), ("ix2", "i"))))
    measured_figures = figures(frequency, bench_gain)
    check_gain = tian(frequency, admittance, ORDER)
    held = [ORDER.index(key) for key in ORDER if key not in GROUNDED]
    grounded_gain = tian(frequency, admittance[:, held][:, :, held], [ORDER[row] for row in held])

    steps = []
    for label, names, joins in STEPS:
        network = step_network(conductance, capacitance, names, joins)
        gain = network.loop_gain(frequency)
        poles, zeros = network.poles_and_zeros()
        natural, zeta = pair_of(poles)
        steps.append({"step": label, **figures(frequency, gain),
                      "pair_mhz": natural * 1e-6, "pair_zeta": zeta,
                      "plateau_db": level_db(frequency, gain, natural),
                      "bench_at_pair_db": level_db(frequency, bench_gain, natural),
                      "poles_mhz": [[value.real * 1e-6, value.imag * 1e-6] for value in poles],
                      "zeros_mhz": [[value.real * 1e-6, value.imag * 1e-6] for value in zeros]})
    budget = closed_form(conductance, capacitance, frequency)

    # OUT is given without the Miller capacitors and the load
    miller = {"DN2": -capacitance[ORDER.index("DN2"), ORDER.index("OUT")],
              "DP2": -capacitance[ORDER.index("DP2"), ORDER.index("OUT")]}
    miller["OUT"] = miller["DN2"] + miller["DP2"] + bench.cload
    gain_db, dominant_hz = low_end(frequency, bench_gain)
    report = {
        "cload_pf": bench.cload * 1e12,
        "voltages": voltages,
        "bench": {**measured_figures, "gain_db": gain_db, "dominant_hz": dominant_hz},
        "check_error": float(np.max(np.abs(check_gain / bench_gain - 1))),
        "grounded": figures(frequency, grounded_gain),
        "lumped_spread": lumped_spread(frequency, admittance, conductance, capacitance),
        "steps": steps,
        "closed_form": budget,
        "nodes": node_table(conductance, capacitance, device_g, device_c, miller),
        "devices": table,
    }
    (bench.folder / "budget.json").write_text(json.dumps(report, indent=1) + "\n")

    printed = {f"bench_{key}": value for key, value in measured_figures.items()}
    printed.update({f"network_{key}": value for key, value in steps[-1].items()
                    if key in measured_figures})
    printed.update({f"core_{key}": value for key, value in steps[0].items() if key in measured_figures})
    printed.update({f"hand_{key}": budget[f"hand_{key}"] for key in measured_figures})
    printed["check_error"] = report["check_error"]
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"loop_budget: {error}", file=sys.stderr)
        sys.exit(1)
