# ----------------------------------------------------------------------------
# model.py  model characterisation and comparison at one corner
# ----------------------------------------------------------------------------
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer import model as reduce  # noqa: E402
from railbuffer.measure import crossover, gain_margin, step_settling, tian_loop_gain  # noqa: E402
from railbuffer.rawfile import read_raw  # noqa: E402
from railbuffer.spice import run_deck  # noqa: E402
from railbuffer.spectrum import thd_dbc  # noqa: E402

OSDI = ROOT / "build" / "railbuffer.osdi"
CENTRE = 0.9
CODE = 31

# block sweeps, kept short since every point needs gmin stepping here
# The servo leaves the offset over 1 kohm in the held output. 10 uA of it
# moves the gates by a few mV, which shifts the input by microvolts.
SERVO = 1e3
SERVO_RESIDUE = 10e-6
RAIL_GAP = 0.15
COMMON_STEP = 0.03
OUTPUT_STEP = 0.05
DIFF = 0.25e-3
SHIFT = 4e-3
GATE_STEP = 5e-3
TEST_CURRENT = 1e-6
GATE_AT = 1e6
FOLD_AT = 10e6
MILLER_AT = 100e3
MILLER_MATCH = 0.05

# model THD record, one settling period and then whole periods
THD_FREQUENCY = 1e3
THD_AMPLITUDE = 0.6
THD_CYCLES = 16
THD_STEP = 0.5e-6


# ============================================================================
# ngspice
# ============================================================================

class Bench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.lowpower = int(float(os.environ.get("SIGNOFF_LOWPOWER", "0")))

    def run(self, name, text):
        return run_deck(self.folder, name, text)

    def raw(self, name):
        vectors, _ = read_raw(self.folder / name)
        return vectors

    def blocks(self, title, control, gates=None):
        lines = [title, f".include {self.header}", f".include {self.netlist}",
                 f".include {ROOT / 'benches' / 'model_blocks.spice'}",
                 f".param lowpower={self.lowpower} vcm={CENTRE}"]
        if not gates:
            lines += [f"hvip  inp   cm    vout  {-SERVO:g}"]
        else:
            lines += ["vip   inp   cm    0",
                      "vx    gate  0     0",
                      f"vgp   gp    gate  {gates[0]:.9g}",
                      f"vgn   gn    gate  {gates[1]:.9g}"]
        lines += [".control", "set filetype=binary", "option reltol=1e-6", *control, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def transistor_deck(self, bench):
        text = (ROOT / "benches" / bench).read_text()
        title, body = text.split("\n", 1)
        if not re.search(r"^\.param lowpower=", body, re.M):
            raise RuntimeError(f"benches/{bench} sets no lowpower parameter")
        body = re.sub(r"\blowpower=\S+", f"lowpower={self.lowpower}", body, count=1)
        return "\n".join([title, f".include {self.header}", f".include {self.netlist}", body])

    def model_deck(self, bench, parameters):
        """A transistor bench with the model in place of the buffer and its fixture."""
        text = (ROOT / "benches" / bench).read_text()
        title, body = text.split("\n", 1)
        body = re.sub(r"\blowpower=\S+", f"lowpower={self.lowpower}", body, count=1)
        for line in (".include cells/railbuffer.spice\n", ".include benches/fixture.spice\n", ".control\n"):
            if body.count(line) != 1:
                raise RuntimeError(f"benches/{bench} does not hold {line.strip()!r} once")
        body = body.replace(".include cells/railbuffer.spice\n", "")
        body = body.replace(".include benches/fixture.spice\n", self.model_fixture(parameters))
        body = body.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)
        return "\n".join([title, f".param vdd={self.vdd}", body])

    @staticmethod
    def model_fixture(parameters):
        values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
        return "\n".join([
            f".model buffer railbuffer_model {values}",
            "vdd   vdd   0     {vdd}",
            "rin   in    inp   1k",
            "nbuf  vdd   0     inp inn out buffer",
            "cl    out   0     10p",
        ]) + "\n"


# ============================================================================
# Characterisation
# ============================================================================

def miller_capacitance(bench):
    sizes = reduce.miller_capacitors(Path(bench.netlist).read_text())
    lines = ["Miller capacitors at the corner", f".include {bench.header}"]
    for index, node in enumerate(reduce.MILLER_NODES):
        width, length = sizes[node]
        lines += [f"va{index} a{index} 0 dc 0 ac 1",
                  f"xc{index} a{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    lines += [f'let c{index} = -imag(i(va{index})) / (2 * pi * 1e6)\necho "cap{index} $&c{index}"'
              for index in range(len(reduce.MILLER_NODES))]
    lines += [".endc", ".end"]
    log = bench.run("miller", "\n".join(lines) + "\n")
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].startswith("cap"):
            values[int(fields[0][3:])] = reduce._number(fields[0], fields[1], positive=True)
    if len(values) != len(reduce.MILLER_NODES):
        raise RuntimeError("the capacitor run gave no value, see miller.log")
    return values[0], values[1]


def quiescent_gates(bench):
    """Input offset and gate voltages with the output held at the centre.

    The input is servoed from the current into the held output, so one
    operating point lands where the output stage carries no current. The
    same servo, swept with the output held at the common mode, gives the
    offset against common mode. The residue left by the servo's finite gain
    is printed and checked.
    """
    vdd = bench.vdd
    log = bench.run("gates", bench.blocks("gates free", [
        "op",
        "let vid = v(inp) - v(cm)",
        "let residue = i(vout)",
        'echo "vid $&vid"', 'echo "gate_p $&v(gp)"', 'echo "gate_n $&v(gn)"',
        'echo "residue $&residue"',
        f"dc vcm {RAIL_GAP} {vdd - RAIL_GAP:.6g} {COMMON_STEP}",
        "write servo.raw v(inp) v(cm) i(vout)"]))
    values = echoes(log, "gates", ("vid", "gate_p", "gate_n", "residue"))
    servo = bench.raw("servo.raw")
    residue = np.max(np.abs(np.real(servo["i(vout)"])))
    if max(abs(values["residue"]), residue) > SERVO_RESIDUE:
        raise RuntimeError(f"the servo leaves {residue * 1e6:.3g} uA in the output")
    common = np.real(servo["v(cm)"])
    offset = -np.real(servo["v(inp)"] - servo["v(cm)"])
    return values["vid"], values["gate_p"], values["gate_n"], common, offset


def echoes(log, name, keys):
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in keys:
            found[fields[0]] = reduce._number(fields[0], fields[1])
    missing = [key for key in keys if key not in found]
    if missing:
        raise RuntimeError(f"the {name} run printed no {missing[0]}, see {name}.log")
    return found


def block_sweeps(bench, vid, gates):
    vdd = bench.vdd
    ammeters = "i(vdn1) i(vdn2) i(vdp1) i(vdp2) i(vgp) i(vgn)"
    output_devices = ("@m.xout.xmopa.msky130_fd_pr__pfet_01v8_lvt[id]",
                      "@m.xout.xmopb.msky130_fd_pr__pfet_01v8_lvt[id]")
    control = [
        f"alter vip dc = {vid:.9g}",
        "op",
        f"let iq = abs({output_devices[0]}) + abs({output_devices[1]})",
        'echo "iq $&iq"',
        'let ix = i(vgp) + i(vgn)',
        'echo "rest $&ix"',

        # pairs across the common mode
        f"alter vip dc = {vid + DIFF:.9g}",
        f"dc vcm 0 {vdd:.6g} {COMMON_STEP}",
        f"write cm_plus.raw {ammeters}",
        f"alter vip dc = {vid - DIFF:.9g}",
        f"dc vcm 0 {vdd:.6g} {COMMON_STEP}",
        f"write cm_minus.raw {ammeters}",
        f"alter vip dc = {vid:.9g}",

        # gates moved together
        "dc vx -0.01 0.01 0.001",
        "write shift.raw i(vgp) i(vgn) i(vout)",

        # each gate alone
        f"dc vgp {gates[0] - GATE_STEP:.9g} {gates[0] + GATE_STEP:.9g} {GATE_STEP / 2:.9g}",
        "write gate_p.raw i(vgp) i(vgn) i(vout)",
        f"dc vgn {gates[1] - GATE_STEP:.9g} {gates[1] + GATE_STEP:.9g} {GATE_STEP / 2:.9g}",
        "write gate_n.raw i(vgp) i(vgn) i(vout)",

        # output across the supply at two gate shifts, and about the centre
        f"dc vout {-CENTRE} {vdd - CENTRE:.6g} {OUTPUT_STEP} vx {-SHIFT} {SHIFT} {2 * SHIFT}",
        "write output.raw i(vout)",
        f"dc vout -0.1 0.1 {OUTPUT_STEP}",
        "write output_centre.raw i(vout)",

        # folding nodes
        f"dc idn2 {-TEST_CURRENT} {TEST_CURRENT} {TEST_CURRENT / 2}",
        "write fold_n.raw v(dn2) i(vgp) i(vgn)",
        f"dc idp2 {-TEST_CURRENT} {TEST_CURRENT} {TEST_CURRENT / 2}",
        "write fold_p.raw v(dp2) i(vgp) i(vgn)",

        # trim step
        f"alter vt4 dc = {vdd}", f"alter vt3 dc = {vdd}", f"alter vt2 dc = {vdd}",
        f"alter vt1 dc = {vdd}", f"alter vt0 dc = {vdd}",
        "op",
        'let ix = i(vgp) + i(vgn)',
        'echo "trimmed $&ix"',
        "alter vt4 dc = 0", "alter vt3 dc = 0", "alter vt2 dc = 0", "alter vt1 dc = 0",
        "alter vt0 dc = 0",

        # admittances with the output held
        "alter vx ac = 1",
        "ac dec 10 100k 100meg",
        "write gate_ac.raw i(vgp) i(vgn)",
        "alter vx ac = 0",
        "alter vgp ac = 1",
        "ac dec 10 100k 100meg",
        "write gate_p_ac.raw i(vgp) i(vgn)",
        "alter vgp ac = 0",
        "alter vgn ac = 1",
        "ac dec 10 100k 100meg",
        "write gate_n_ac.raw i(vgp) i(vgn)",
        "alter vgn ac = 0",
        "alter vout ac = 1",
        "ac dec 10 100k 100meg",
        "write miller_ac.raw i(vgp) i(vgn) i(vout)",
        "alter vout ac = 0",
        "alter idn2 ac = 1",
        "ac dec 10 100k 100meg",
        "write fold_n_ac.raw v(dn2)",
        "alter idn2 ac = 0",
        "alter idp2 ac = 1",
        "ac dec 10 100k 100meg",
        "write fold_p_ac.raw v(dp2)",
        "alter idp2 ac = 0",
        "alter idn1 ac = 1",
        "ac dec 20 100k 1g",
        "write mirror_n_ac.raw i(vgp) i(vgn)",
        "alter idn1 ac = 0",
        "alter idp1 ac = 1",
        "ac dec 20 100k 1g",
        "write mirror_p_ac.raw i(vgp) i(vgn)",
    ]
    log = bench.run("blocks", bench.blocks("blocks at the quiescent gates", control, gates))
    return echoes(log, "blocks", ("iq", "rest", "trimmed"))


def characterise(bench):
    vdd = bench.vdd
    miller_n, miller_p = miller_capacitance(bench)
    vid, gate_p, gate_n, offset_common, offset = quiescent_gates(bench)
    echoed = block_sweeps(bench, vid, (gate_p, gate_n))
    # pairs against the common mode
    plus, minus = bench.raw("cm_plus.raw"), bench.raw("cm_minus.raw")
    common = np.real(plus["v(v-sweep)"])

    def difference(key_a, key_b):
        return (np.real(plus[key_a] - plus[key_b]) - np.real(minus[key_a] - minus[key_b])) / (2 * DIFF)

    gm_n = difference("i(vdn2)", "i(vdn1)")
    gm_p = difference("i(vdp1)", "i(vdp2)")
    into_gate_plus = -np.real(plus["i(vgp)"] + plus["i(vgn)"])
    into_gate_minus = -np.real(minus["i(vgp)"] + minus["i(vgn)"])
    gm_gate = (into_gate_plus - into_gate_minus) / (2 * DIFF)
    tail_n = np.max(np.real(plus["i(vdn1)"] + plus["i(vdn2)"]))
    tail_p = np.max(np.real(plus["i(vdp1)"] + plus["i(vdp2)"]))
    n_fit = reduce.fit_turn_on(common, gm_n, rising=True)
    p_fit = reduce.fit_turn_on(common, gm_p, rising=False)
    centre = int(np.argmin(np.abs(common - CENTRE)))
    if gm_gate[centre] <= 0:
        raise RuntimeError("the input stage's gm into the gates is not positive")

    # folding nodes
    fold_n, fold_p = bench.raw("fold_n.raw"), bench.raw("fold_p.raw")
    sweep_n, sweep_p = np.real(fold_n["i(i-sweep)"]), np.real(fold_p["i(i-sweep)"])
    r_fold_n = reduce.slope(sweep_n, np.real(fold_n["v(dn2)"]))
    r_fold_p = -reduce.slope(sweep_p, np.real(fold_p["v(dp2)"]))
    share_np = reduce.slope(sweep_n, np.real(fold_n["i(vgp)"]))
    share_nn = reduce.slope(sweep_n, np.real(fold_n["i(vgn)"]))
    share_pp = -reduce.slope(sweep_p, np.real(fold_p["i(vgp)"]))
    share_pn = -reduce.slope(sweep_p, np.real(fold_p["i(vgn)"]))
    share_n, share_p = share_np + share_nn, share_pp + share_pn
    if min(r_fold_n, r_fold_p, share_n, share_p) <= 0:
        raise RuntimeError("a folding node's resistance or current share is not positive")

    # input-side folding nodes through the NMOS mirror
    mirror_n, mirror_p = bench.raw("mirror_n_ac.raw"), bench.raw("mirror_p_ac.raw")
    mirror_frequency = np.real(mirror_n["frequency"])
    share_mn, pole_mn = reduce.one_pole(mirror_frequency, mirror_n["i(vgp)"] + mirror_n["i(vgn)"])
    share_mp, pole_mp = reduce.one_pole(mirror_frequency, -(mirror_p["i(vgp)"] + mirror_p["i(vgn)"]))

    # gm into the gates at the centre, half of each pair on either side
    g_n = reduce.turn_on(CENTRE, *n_fit, rising=True)
    g_p = reduce.turn_on(CENTRE, *p_fit, rising=False)
    eta = gm_gate[centre] / (0.5 * g_n * (share_n - share_mn) + 0.5 * g_p * (share_p - share_mp))

    # offset against common mode, the output held at the common mode
    offset_terms = reduce.fit_offset(
        offset_common, offset, reduce.turn_on(offset_common, *n_fit, rising=True),
        reduce.turn_on(offset_common, *p_fit, rising=False), CENTRE)

    # gate node and output stage
    shift = bench.raw("shift.raw")
    moved = np.real(shift["v(v-sweep)"])
    r1 = -1.0 / reduce.slope(moved, np.real(shift["i(vgp)"] + shift["i(vgn)"]))
    gm_out = -reduce.slope(moved, np.real(shift["i(vout)"]))
    gate_p_dc, gate_n_dc = bench.raw("gate_p.raw"), bench.raw("gate_n.raw")
    sweep_gp, sweep_gn = np.real(gate_p_dc["v(v-sweep)"]), np.real(gate_n_dc["v(v-sweep)"])
    coupling = reduce.slope(sweep_gp, np.real(gate_p_dc["i(vgn)"]))
    gm_out_p = -reduce.slope(sweep_gp, np.real(gate_p_dc["i(vout)"]))
    gm_out_n = -reduce.slope(sweep_gn, np.real(gate_n_dc["i(vout)"]))
    if r1 <= 0 or gm_out <= 0:
        raise RuntimeError("the gate node's resistance or the output gm is not positive")
    output = bench.raw("output.raw")
    swept = np.real(output["v(v-sweep)"])
    points = swept.size // 2
    if points * 2 != swept.size:
        raise RuntimeError("the output sweep is not two sweeps long")
    level = swept[:points] + CENTRE
    currents = np.real(output["i(vout)"]).reshape(2, points)
    gm_level = (currents[0] - currents[1]) / (2 * SHIFT)
    gm_centre = float(np.interp(CENTRE, level, gm_level))
    knee_high, knee_low = reduce.rail_knee(level[1:-1], gm_level[1:-1] / gm_centre, vdd, CENTRE)
    centre_sweep = bench.raw("output_centre.raw")
    r2 = -1.0 / reduce.slope(np.real(centre_sweep["v(v-sweep)"]), np.real(centre_sweep["i(vout)"]))

    # capacitances
    gate_ac = bench.raw("gate_ac.raw")
    frequency = np.real(gate_ac["frequency"])
    gate_p_ac, gate_n_ac = bench.raw("gate_p_ac.raw"), bench.raw("gate_n_ac.raw")
    c_gate_p = -reduce.capacitance(frequency, gate_p_ac["i(vgp)"] + gate_p_ac["i(vgn)"], GATE_AT)
    c_gate_n = -reduce.capacitance(frequency, gate_n_ac["i(vgp)"] + gate_n_ac["i(vgn)"], GATE_AT)
    c_coupling = reduce.capacitance(frequency, gate_p_ac["i(vgn)"], GATE_AT)
    miller_ac = bench.raw("miller_ac.raw")
    miller_block = reduce.capacitance(frequency, miller_ac["i(vgp)"] + miller_ac["i(vgn)"], MILLER_AT)
    load = -reduce.capacitance(frequency, miller_ac["i(vout)"], GATE_AT)
    miller = miller_n + miller_p
    if abs(miller_block - miller) > MILLER_MATCH * miller:
        raise RuntimeError(f"Miller path of the blocks reads {miller_block * 1e12:.3f} pF against "
                           f"{miller * 1e12:.3f} pF from the netlist")
    fold_n_ac, fold_p_ac = bench.raw("fold_n_ac.raw"), bench.raw("fold_p_ac.raw")
    c_fold_n = reduce.capacitance(frequency, 1.0 / fold_n_ac["v(dn2)"], FOLD_AT) - miller_n
    c_fold_p = -reduce.capacitance(frequency, 1.0 / fold_p_ac["v(dp2)"], FOLD_AT) - miller_p

    # trim step, referred to the input
    step = (-(echoed["trimmed"] - echoed["rest"])) / gm_gate[centre] / CODE

    # Capacitances that the structure cannot hold below zero are set to zero,
    # and the value read is printed so that the clamp shows in the log.
    clamped = {"cf": c_coupling, "cfn": c_fold_n, "cfp": c_fold_p, "cout": load - miller}
    notes_clamped = [f"{name} read {value * 1e12:.4g} pF, held at 0 in the model"
                     for name, value in clamped.items() if value < 0]

    parameters = {
        "gmn": n_fit[0], "vn": n_fit[1], "wn": n_fit[2], "itn": tail_n,
        "gmp": p_fit[0], "vp": p_fit[1], "wp": p_fit[2], "itp": tail_p,
        "eta": eta, "r1": r1, "c1p": c_gate_p, "c1n": c_gate_n, "gf": coupling,
        "cf": max(c_coupling, 0.0),
        "cmn": miller_n, "cmp": miller_p, "rfn": r_fold_n, "rfp": r_fold_p,
        "afnp": share_np, "afnn": share_nn, "afpp": share_pp, "afpn": share_pn,
        "tmn": share_mn, "fmn": pole_mn, "tmp": share_mp, "fmp": pole_mp,
        "cfn": max(c_fold_n, 0.0), "cfp": max(c_fold_p, 0.0),
        "gmop": gm_out_p, "gmon": gm_out_n, "iq": echoed["iq"], "r2": r2, "vq": CENTRE,
        "vkp": knee_high, "vkn": knee_low, "cout": max(load - miller, 0.0),
        "vosn": offset_terms[0], "vosp": offset_terms[1], "kcm": offset_terms[2],
        "kcm2": offset_terms[3], "kcm3": offset_terms[4], "lsb": step,
    }
    curves = {"common": common, "gm_n": gm_n, "gm_p": gm_p, "gm_gate": gm_gate,
              "offset_common": offset_common, "offset": offset}
    notes = {"miller_block_pf": miller_block * 1e12, "gate_p": gate_p, "gate_n": gate_n,
             "clamped": notes_clamped}
    return parameters, curves, notes


# ============================================================================
# Loop, step and THD
# ============================================================================

def written(text, raw, name):
    if text.count(f"write {raw}") != 1:
        raise RuntimeError(f"the deck for {name} does not write {raw} once")
    return text.replace(f"write {raw}", f"write {name}.raw")


def loop(bench, text, name):
    bench.run(name, written(text, "loop.raw", name))
    vectors = bench.raw(f"{name}.raw")

    def pick(key):
        for spelling in (key, f"v({key})", f"i({key})"):
            if spelling in vectors:
                return vectors[spelling]
        raise RuntimeError(f"{name}.raw holds no {key}")

    gain = tian_loop_gain(*(pick(key) for key in ("vx1", "ix1", "vx2", "ix2")))
    frequency = np.real(vectors["frequency"])
    ugb, margin = crossover(frequency, gain)
    try:
        f180, _ = gain_margin(frequency, gain)
    except ValueError:
        f180 = None
    return ugb, margin, f180, frequency, gain


def settling(bench, text, name):
    bench.run(name, written(text, "step.raw", name))
    vectors = bench.raw(f"{name}.raw")
    rise, fall = step_settling(np.real(vectors["time"]), np.real(vectors["v(inp)"]),
                               np.real(vectors["v(out)"]))
    return max(rise, fall)


def model_thd(bench, parameters):
    period = 1.0 / THD_FREQUENCY
    stop = period * (THD_CYCLES + 1)
    text = "\n".join([
        "model THD at 1 kHz",
        f".param vdd={bench.vdd}",
        bench.model_fixture(parameters),
        f"vin   in    0     sin({CENTRE} {THD_AMPLITUDE} {THD_FREQUENCY:g})",
        "vfb   out   inn   0",
        ".options reltol=1e-7 vntol=1e-10 abstol=1e-15",
        f".tran {THD_STEP:g} {stop:.9g} {period:.9g} {THD_STEP:g}",
        ".control",
        f"pre_osdi {OSDI}",
        "run",
        "linearize v(out)",
        "set filetype=binary",
        "write thd_model.raw v(out)",
        ".endc",
        ".end",
    ]) + "\n"
    bench.run("thd_model", text)
    vectors = bench.raw("thd_model.raw")
    return thd_dbc(np.real(vectors["time"]), np.real(vectors["v(out)"]), THD_FREQUENCY, THD_CYCLES)


# ============================================================================
# Main
# ============================================================================

def main():
    bench = Bench()
    if not OSDI.is_file():
        raise RuntimeError(f"{OSDI} is missing, run make model")
    parameters, curves, notes = characterise(bench)
    (bench.folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    np.savetxt(bench.folder / "gm_common_mode.txt",
               np.column_stack([curves[key] for key in ("common", "gm_n", "gm_p", "gm_gate")]),
               header="vcm gm_n gm_p gm_gate")
    np.savetxt(bench.folder / "offset_common_mode.txt",
               np.column_stack([curves["offset_common"], curves["offset"]]), header="vcm offset")

    transistor = loop(bench, bench.transistor_deck("loop.sp"), "loop_transistor")
    model = loop(bench, bench.model_deck("loop.sp", parameters), "loop_model")
    settle_transistor = settling(bench, bench.transistor_deck("step.sp"), "step_transistor")
    settle_model = settling(bench, bench.model_deck("step.sp", parameters), "step_model")
    thd = model_thd(bench, parameters)

    figures = {
        "ugb_error_pct": reduce.ugb_error_pct(model[0], transistor[0]),
        "model_ugb_mhz": model[0] * 1e-6,
        "transistor_ugb_mhz": transistor[0] * 1e-6,
        "model_pm_deg": model[1],
        "transistor_pm_deg": transistor[1],
        "model_settle_us": settle_model * 1e6,
        "transistor_settle_us": settle_transistor * 1e6,
        "thd_dbc": thd,
        "miller_pf": (parameters["cmn"] + parameters["cmp"]) * 1e12,
        "gm_in_us": curves["gm_gate"][int(np.argmin(np.abs(curves["common"] - CENTRE)))] * 1e6,
        "gm_out_ms": (parameters["gmop"] + parameters["gmon"]) * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for label, result in (("model", model), ("transistor", transistor)):
        if result[2] is None:
            print(f"{label}: no phase crossover of -180 degrees in the sweep")
        else:
            print(f"{label} f180 {result[2] * 1e-6:.4g} MHz")
    print(f"Miller path read from the blocks {notes['miller_block_pf']:.4g} pF")
    for line in notes["clamped"]:
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
