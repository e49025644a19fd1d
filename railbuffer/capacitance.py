# ----------------------------------------------------------------------------
# capacitance.py  wiring capacitance balance of the extracted core
# ----------------------------------------------------------------------------
import re
import sys

from railbuffer.spice import joined_lines

# ============================================================================
# Matched nets
# ============================================================================

PAIRS = {
    "drain_n": ("DN1", "DN2"),
    "drain_p": ("DP1", "DP2"),
    "input":   ("INN", "INP"),
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


# ============================================================================
# Netlist reading
# ============================================================================

def value(text):
    """A SPICE number with an optional scale suffix, in farad."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a capacitance")
    number = float(match[1])
    if match[2]:
        number *= SCALE[match[2].lower()]
    return number


def subcircuit(text, cell):
    """The lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[0].lower() == ".ends":
            if inside:
                return lines
        elif inside:
            lines.append(line)
    raise ValueError(f"no complete subcircuit {cell} in the netlist")


def totals(text, cell="input_pairs"):
    """Total capacitance on each net of the cell, every capacitor counted on both ends."""
    found = {}
    for line in subcircuit(text, cell):
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line without a value: {line}")
        farad = value(words[3].split("=")[-1])
        if farad < 0:
            raise ValueError(f"negative capacitance: {line}")
        for net in words[1:3]:
            found[net] = found.get(net, 0.0) + farad
    return found


# ============================================================================
# Balance
# ============================================================================

def balance(found, pairs=PAIRS):
    """{pair: difference in % of the larger total}, and the largest as capacitance_mismatch_pct."""
    result = {}
    for name, (first, second) in pairs.items():
        for net in (first, second):
            if found.get(net, 0.0) <= 0.0:
                raise ValueError(f"net {net} carries no extracted capacitance")
        larger = max(found[first], found[second])
        result[name + "_pct"] = abs(found[first] - found[second]) / larger * 100.0
    result["capacitance_mismatch_pct"] = max(result.values())
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python -m railbuffer.capacitance EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            found = totals(handle.read())
        result = balance(found)
    except (OSError, ValueError) as error:
        print(f"capacitance balance: {error}", file=sys.stderr)
        return 1
    for first, second in PAIRS.values():
        print(f"{first.lower()}_ff = {found[first] * 1e15:.4f}")
        print(f"{second.lower()}_ff = {found[second] * 1e15:.4f}")
    for name, figure in result.items():
        print(f"{name} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
