# ----------------------------------------------------------------------------
# make_cases.py  writes the trim procedure's test records
# ----------------------------------------------------------------------------
# Run from anywhere: python3 tests/cases/make_cases.py. The records are
# committed beside this script, which is their only source.
import os

OUT = os.path.dirname(os.path.abspath(__file__))
LSB = 0.39e-3
CODES = [(s, m) for s in (0, 1) for m in range(32)]


def signed(s, m):
    return -m if s else m


def write(name, title, how, table, order="ascending", extra=None, drop=None, override=None):
    keys = sorted(table, key=lambda k: (signed(*k), k[0] == 0))  # -31..-0, +0..+31
    if order == "descending":
        keys = keys[::-1]
    lines = [f"# {title}", f"# {how}", "# written by make_cases.py", "# sign magnitude offset_volts"]
    for k in keys:
        if drop and k in drop:
            continue
        if override and k in override:
            lines.append(f"{k[0]} {k[1]:2d} {override[k]}")
        else:
            lines.append(f"{k[0]} {k[1]:2d} {table[k]:+.6e}")
    open(os.path.join(OUT, name), "w").write("\n".join(lines) + "\n")

def linear(untrimmed, step=LSB, zero_split=0.0, msb_error=0.0):
    t = {}
    for s, m in CODES:
        c = signed(s, m)
        v = untrimmed + step * c
        if m >= 16:
            v += msb_error * (1 if s == 0 else -1)
        if (s, m) == (1, 0):
            v += zero_split
        t[(s, m)] = v
    return t

def binary(untrimmed, weights, zero_split=0.0):
    t = {}
    for s, m in CODES:
        mag = sum(w * LSB for bit, w in enumerate(weights) if m >> bit & 1)
        t[(s, m)] = untrimmed + (-mag if s else mag) + (zero_split if (s, m) == (1, 0) else 0.0)
    return t

ideal = "offset = untrimmed + 0.39 mV x signed code"
write("trim_offset_4mv1.rec", "Untrimmed offset +4.1 mV, ideal 0.39 mV steps", ideal, linear(4.1e-3))
write("trim_flipped_sign.rec", "Untrimmed offset +4.1 mV, trim polarity reversed (-0.39 mV a code)",
      "offset = untrimmed - 0.39 mV x signed code", linear(4.1e-3, step=-LSB))
write("trim_double_step.rec", "Untrimmed offset +4.1 mV, steps of 0.78 mV (twice the design LSB)",
      "offset = untrimmed + 0.78 mV x signed code", linear(4.1e-3, step=2 * LSB))
weights = [1.0, 1.94, 4.26, 7.76, 16.54]
uneven_how = ("binary weights 1.00, 1.94, 4.26, 7.76, 16.54 LSB of 0.39 mV, untrimmed +2.3 mV, "
              "-0 is 5 uV above +0")
write("trim_uneven_ascending.rec", "Uneven binary weights, codes in ascending order (-31 to +31)",
      uneven_how, binary(2.3e-3, weights, zero_split=5e-6))
write("trim_uneven_descending.rec", "Uneven binary weights, codes in descending order (+31 to -31)",
      uneven_how, binary(2.3e-3, weights, zero_split=5e-6), order="descending")
write("trim_garbled_text.rec", "Tester record with a non-numeric reading at code +12",
      ideal + ", untrimmed +1.0 mV", linear(1e-3), override={(0, 12): "OVLD"})
write("trim_nan.rec", "Tester record with a NaN reading at code -7",
      ideal + ", untrimmed +1.0 mV", linear(1e-3), override={(1, 7): "nan"})
write("trim_missing_code.rec", "Tester record without code +20",
      ideal + ", untrimmed +1.0 mV", linear(1e-3), drop={(0, 20)})
write("trim_zero_equal.rec", "+0 and -0 equal", ideal + ", untrimmed +1.0 mV", linear(1e-3))
write("trim_zero_1uv.rec", "-0 reads 1 uV above +0", ideal + ", untrimmed +1.0 mV",
      linear(1e-3, zero_split=1e-6))
write("trim_zero_split.rec", "-0 reads 0.1 LSB + 1 uV (40 uV) above +0", ideal + ", untrimmed +1.0 mV",
      linear(1e-3, zero_split=0.1 * LSB + 1e-6))
write("trim_foldback_half.rec", "Fold-back of 0.5 LSB at the 15 to 16 carry",
      ideal + ", untrimmed -6.0 mV, weight of magnitude bit 16 short by 1.5 LSB",
      linear(-6e-3, msb_error=-1.5 * LSB))
write("trim_reversal_3lsb.rec", "Reversal of 3 LSB at the 15 to 16 carry",
      ideal + ", untrimmed -6.0 mV, weight of magnitude bit 16 short by 4 LSB",
      linear(-6e-3, msb_error=-4 * LSB))
write("trim_high_13mv.rec", "Untrimmed offset +13 mV, ideal 0.39 mV steps", ideal, linear(13e-3))
write("trim_low_13mv.rec", "Untrimmed offset -13 mV, ideal 0.39 mV steps", ideal, linear(-13e-3))
write("trim_high_11mv9.rec", "Untrimmed offset +11.9 mV, ideal 0.39 mV steps", ideal, linear(11.9e-3))
carry = {}
for s, m in CODES:
    c = signed(s, m)
    v = -6.12e-3 + LSB * c + (0.15e-3 * (1 if c > 0 else -1) if m >= 16 else 0.0)
    carry[(s, m)] = round(v, 9)
write("trim_uneven_carry.rec", "Carry 15 to 16 of 1.4 steps: -0.27 mV at +15, +0.27 mV at +16",
      "offset = -6.12 mV + 0.39 mV x signed code, magnitude bit 16 is 0.15 mV heavy", carry)

# ============================================================================
# Records of both ranges
# ============================================================================

def write_ranges(name, title, how, fast, lowpower, first=0, override=None):
    lines = [f"# {title}", *[f"# {line}" for line in how], "# written by make_cases.py",
             "# range sign magnitude offset_volts"]
    tables = {0: fast, 1: lowpower}
    for rng in (first, 1 - first):
        for k in sorted(tables[rng], key=lambda k: (signed(*k), k[0] == 0)):
            reading = override.get((rng, *k)) if override else None
            lines.append(f"{rng} {k[0]} {k[1]:2d} {reading if reading else f'{tables[rng][k]:+.6e}'}")
    open(os.path.join(OUT, name), "w").write("\n".join(lines) + "\n")

fast_how = "fast (range 0): untrimmed +4.1 mV, 0.39 mV a code"
low_how = "low power (range 1): untrimmed -2.5 mV, 0.39 mV a code"
write_ranges("trim_ranges_fast_first.rec", "Both ranges, fast range first, codes -11 and +6",
             [fast_how, low_how], linear(4.1e-3), linear(-2.5e-3))
write_ranges("trim_ranges_lowpower_first.rec", "Both ranges, low-power range first, codes -11 and +6",
             [fast_how, low_how], linear(4.1e-3), linear(-2.5e-3), first=1)
write_ranges("trim_ranges_lowpower_double_step.rec",
             "Both ranges, low-power steps of 0.78 mV (twice the design LSB)",
             [fast_how, "low power (range 1): untrimmed -2.5 mV, 0.78 mV a code"],
             linear(4.1e-3), linear(-2.5e-3, step=2 * LSB))
write_ranges("trim_ranges_lowpower_flipped_sign.rec",
             "Both ranges, low-power trim polarity reversed (-0.39 mV a code)",
             [fast_how, "low power (range 1): untrimmed -2.5 mV, -0.39 mV a code"],
             linear(4.1e-3), linear(-2.5e-3, step=-LSB))
write_ranges("trim_ranges_fast_double_step.rec",
             "Both ranges, fast steps of 0.78 mV (twice the design LSB)",
             ["fast (range 0): untrimmed +4.1 mV, 0.78 mV a code", low_how],
             linear(4.1e-3, step=2 * LSB), linear(-2.5e-3))
write_ranges("trim_ranges_fast_flipped_sign.rec",
             "Both ranges, fast trim polarity reversed (-0.39 mV a code)",
             ["fast (range 0): untrimmed +4.1 mV, -0.39 mV a code", low_how],
             linear(4.1e-3, step=-LSB), linear(-2.5e-3))
write_ranges("trim_ranges_lowpower_garbled.rec",
             "Both ranges, non-numeric low-power reading at code +6",
             [fast_how, low_how], linear(4.1e-3), linear(-2.5e-3), override={(1, 0, 6): "OVLD"})
