# ----------------------------------------------------------------------------
# post_headroom.py  operating margins from headroom.raw
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer import post  # noqa: E402
from railbuffer.measure import least_saturation_margin, value_at  # noqa: E402

RAW = "headroom.raw"

# ============================================================================
# Plateaus of the deck's input
# ============================================================================
# Near a rail the output device on that side leaves saturation by design, so
# it is not held there. The constant-gm switch of the pair that still
# conducts is off there, with its drain a few Ut from its source, and the
# mirror output that it feeds carries only its standing current into the
# other pair's common source, which its own switch holds a few Ut from the
# rail; neither is held. The input core is judged by its nets alone, and only
# where its pair conducts: the n pair at idle and near VDD, the p pair at idle
# and near VSS.
PLATEAUS = (
    ("idle", 9.9e-6, (), ("n", "p")),
    ("near_vss", 19.9e-6, ("xout.xmona", "xout.xmonb", "xsteer.xmswp", "xsteer.xmkpn"), ("p",)),
    ("near_vdd", 29.9e-6, ("xout.xmopa", "xout.xmopb", "xsteer.xmswn", "xsteer.xmknp"), ("n",)),
)

NODES = ("time", "v(vdd)", "v(inp)", "v(iref)", "v(xdut.iin)", "v(xdut.gp)", "v(xdut.gn)",
         "v(xdut.dn1)", "v(xdut.dn2)", "v(xdut.dp1)", "v(xdut.dp2)",
         "v(xdut.vabp)", "v(xdut.vabn)", "v(xdut.ns)", "v(xdut.ps)")

DEVICE = re.compile(r"^[vi]\(@m\.xdut\.(.+)\.msky130_fd_pr__\w+\[(vds|vdsat|vgs|id)\]\)$")

# output devices, each side split into its quarter and the switched rest
OUTPUT = {"p": ("xout.xmopa", "xout.xmopb"), "n": ("xout.xmona", "xout.xmonb")}


def devices(vectors):
    found = {}
    for name, values in vectors.items():
        match = DEVICE.match(name)
        if match:
            found.setdefault(match.group(1), {})[match.group(2)] = values
    for name, parameters in found.items():
        if "vds" in parameters and "vdsat" not in parameters:
            raise ValueError(f"{RAW}: {name} has vds but no vdsat")
    return found


def core_figures(node, pairs):
    """Room across the tails and the pairs, from the core's nets."""
    vdd = node("vdd")
    ns = node("xdut.ns")
    ps = node("xdut.ps")
    values = {}
    if "n" in pairs:
        values["core_tail_n_mv"] = ns
        values["core_pair_n_mv"] = min(node("xdut.dn1"), node("xdut.dn2")) - ns
    if "p" in pairs:
        values["core_tail_p_mv"] = vdd - ps
        values["core_pair_p_mv"] = ps - max(node("xdut.dp1"), node("xdut.dp2"))
    return values


def output_currents(found, parameter, plateau):
    """Drain current of each output device at one plateau, in A."""
    values = {}
    for side, names in OUTPUT.items():
        total = 0.0
        for name in names:
            if "id" not in found.get(name, {}):
                raise ValueError(f"{RAW}: drain current of {name} missing")
            total += abs(parameter(name, "id"))
        values[f"iout_{side}_{plateau}_ua"] = total * 1e6
    return values


def headroom_figures(vectors):
    for name in NODES:
        if name not in vectors:
            raise ValueError(f"{RAW}: vector {name} missing")
    found = devices(vectors)
    for name in ("xwilson.xm2a", "xwilson.xm3a"):
        if name not in found:
            raise ValueError(f"{RAW}: device {name} missing")
    if any(name.startswith("xpairs.") for name in found):
        raise ValueError(f"{RAW}: the input core is probed by device name")
    t = vectors["time"]

    figures = {}
    currents = {}
    tightest = None
    for plateau, instant, excluded, pairs in PLATEAUS:
        def node(name):
            return value_at(t, vectors[f"v({name})"], instant)

        def parameter(device, key):
            return value_at(t, found[device][key], instant)

        held = {name: (parameter(name, "vds"), parameter(name, "vdsat"))
                for name in found if "vds" in found[name] and name not in excluded}
        margin, device = least_saturation_margin(held)
        vdd = node("vdd")
        wilson = node("xdut.iin") - (parameter("xwilson.xm3a", "vgs")
                                     + parameter("xwilson.xm2a", "vdsat"))
        values = {
            "sat_margin_mv": margin,
            "gap_mv": node("xdut.gp") - node("xdut.gn"),
            "iref_margin_mv": vdd - node("iref"),
            "wilson_margin_mv": wilson,
            "stack_mv": min(node("xdut.vabp"), vdd - node("xdut.vabn")),
            "fold_mv": min(vdd - max(node("xdut.dn1"), node("xdut.dn2")),
                           min(node("xdut.dp1"), node("xdut.dp2"))),
        }
        values.update(core_figures(node, pairs))
        for name, value in values.items():
            figures[name] = min(figures.get(name, value), value)
        currents.update(output_currents(found, parameter, plateau))
        if plateau == "idle":
            figures["pair_vgs_n_mv"] = node("inp") - node("xdut.ns")
            figures["pair_vsg_p_mv"] = node("xdut.ps") - node("inp")
        if tightest is None or margin < tightest[0]:
            tightest = (margin, device, plateau)
    figures = {name: value * 1e3 for name, value in figures.items()}
    figures.update(currents)
    return figures, tightest


def saved_devices(deck):
    """Every device that the deck saves, so that a renamed one fails the run."""
    return set(re.findall(r"@m\.xdut\.([\w.]+)\.msky130_fd_pr__\w+\[vds\]", deck.read_text()))


def headroom_notes(vectors):
    missing = sorted(saved_devices(ROOT / "benches" / "headroom.sp") - set(devices(vectors)))
    if missing:
        raise ValueError(f"{RAW}: saved devices missing: {', '.join(missing)}")
    figures, tightest = headroom_figures(vectors)
    return figures, [f"tightest: {tightest[1]} at {tightest[2]}"]


def main():
    return post.run("post_headroom", RAW, headroom_notes)


if __name__ == "__main__":
    sys.exit(main())
