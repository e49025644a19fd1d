# ----------------------------------------------------------------------------
# test_model.py  model parameter reductions
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from railbuffer import model

NETLIST = """\
* two blocks
.subckt summing_stage VDD VSS DN2 DP2 OUT
XCX OUT DN2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends summing_stage
.subckt output_stage VDD VSS RANGE RANGEB GP GN OUT DN2 DP2
XMOPA OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5
XCM1 OUT DN2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCM2 DP2 OUT
+ sky130_fd_pr__cap_mim_m3_1 w=30 l=20
XCW OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends output_stage
"""


# ============================================================================
# Netlist
# ============================================================================

def test_miller_capacitors_known_sizes():
    found = model.miller_capacitors(NETLIST)
    assert found == {"DN2": (27.0, 27.0), "DP2": (30.0, 20.0)}


def test_miller_capacitors_ignore_other_blocks():
    text = NETLIST.replace("XCM1 OUT DN2", "XCM1 OUT DN1")
    with pytest.raises(ValueError, match="DN2"):
        model.miller_capacitors(text)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (NETLIST.replace("output_stage", "out_stage"), "no output_stage"),
    (NETLIST.replace("w=27", "w=27u"), "not a number"),
    (NETLIST.replace("w=27 ", ""), "no W"),
    (NETLIST.replace(".ends output_stage\n", ""), "no .ends"),
    (NETLIST.replace("XCW OUT VSS", "XCW OUT DN2"), "two Miller"),
])
def test_miller_capacitors_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        model.miller_capacitors(text)


# ============================================================================
# Sweeps
# ============================================================================

def test_slope_known_answer():
    x = np.linspace(0, 1, 11)
    assert model.slope(x, 3e-6 * x - 1e-6) == pytest.approx(3e-6)
    assert model.slope(x, -2.0 * x) == pytest.approx(-2.0)


def test_zero_crossing_known_answer():
    x = np.linspace(-1e-3, 1e-3, 201)
    y = 2.7 * (x - 23.5e-6)
    assert model.zero_crossing(x, y) == pytest.approx(23.5e-6, abs=1e-9)
    assert model.zero_crossing(x, -y) == pytest.approx(23.5e-6, abs=1e-9)


def test_zero_crossing_with_noise_at_the_crossing():
    x = np.linspace(-1e-6, 1e-6, 21)
    y = x.copy()
    y[9:12] = [1e-9, -1e-9, 1e-9]
    assert abs(model.zero_crossing(x, y)) < 2e-7


@pytest.mark.parametrize("x, y", [
    (np.linspace(0, 1, 5), np.linspace(1, 2, 5)),
    (np.linspace(0, 1, 5), np.array([1.0, 0.5, np.nan, -0.5, -1.0])),
    (np.array([0.0, 1.0, 0.5]), np.array([1.0, 0.0, -1.0])),
    (np.linspace(0, 1, 5), np.linspace(1, -1, 4)),
    (None, np.linspace(1, -1, 4)),
])
def test_zero_crossing_rejects(x, y):
    with pytest.raises(ValueError):
        model.zero_crossing(x, y)


def test_fit_turn_on_known_curves():
    v = np.arange(0, 1.8, 0.03)
    rising = model.turn_on(v, 120e-6, 0.45, 0.05, rising=True)
    falling = model.turn_on(v, 90e-6, 1.55, 0.04, rising=False)
    assert model.fit_turn_on(v, rising, rising=True) == pytest.approx((120e-6, 0.45, 0.05), rel=1e-3)
    assert model.fit_turn_on(v, falling, rising=False) == pytest.approx((90e-6, 1.55, 0.04), rel=1e-3)


def test_fit_turn_on_ignores_the_far_sag():
    v = np.arange(0, 1.62, 0.03)
    gm = model.turn_on(v, 80e-6, 1.55, 0.04, rising=False) * model.turn_on(v, 1.0, 0.1, 0.05)
    plateau, edge, width = model.fit_turn_on(v, gm, rising=False)
    assert plateau == pytest.approx(80e-6, rel=0.02)
    assert edge == pytest.approx(1.55, abs=0.02)


def test_fit_turn_on_wrong_direction_fails():
    v = np.arange(0, 1.8, 0.03)
    rising = model.turn_on(v, 120e-6, 0.45, 0.05, rising=True)
    with pytest.raises(ValueError):
        model.fit_turn_on(v, rising, rising=False)


def test_fit_turn_on_rejects_flat_or_garbled():
    v = np.arange(0, 1.8, 0.03)
    with pytest.raises(ValueError, match="turn off"):
        model.fit_turn_on(v, np.full(v.size, 1e-4), rising=True)
    with pytest.raises(ValueError, match="never positive"):
        model.fit_turn_on(v, np.zeros(v.size), rising=True)
    with pytest.raises(ValueError):
        model.fit_turn_on(v, np.full(v.size - 1, 1e-4), rising=True)


def test_fit_offset_separates_the_pairs():
    v = np.arange(0.15, 1.65, 0.03)
    gm_n = model.turn_on(v, 120e-6, 0.45, 0.05)
    gm_p = model.turn_on(v, 90e-6, 1.55, 0.04, rising=False)
    shift = v - 0.9
    offset = ((gm_n * 75e-6 + gm_p * -167e-6) / (gm_n + gm_p) - 5e-6 * shift + 40e-6 * shift ** 2
              - 90e-6 * shift ** 3)
    found = model.fit_offset(v, offset, gm_n, gm_p, 0.9)
    assert found == pytest.approx((75e-6, -167e-6, -5e-6, 40e-6, -90e-6), rel=1e-6)


def test_fit_offset_sign_of_each_pair():
    v = np.arange(0.15, 1.65, 0.03)
    gm_n = model.turn_on(v, 120e-6, 0.45, 0.05)
    gm_p = model.turn_on(v, 90e-6, 1.55, 0.04, rising=False)
    found = model.fit_offset(v, gm_p / (gm_n + gm_p) * 1e-3, gm_n, gm_p, 0.9)
    assert found[1] == pytest.approx(1e-3, rel=1e-6)
    assert abs(found[0]) < 1e-9


def test_fit_offset_needs_both_pairs_to_vary():
    v = np.arange(0.15, 1.65, 0.03)
    gm = np.full(v.size, 1e-4)
    with pytest.raises(ValueError, match="separate"):
        model.fit_offset(v, np.zeros(v.size), gm, gm, 0.9)


def test_rail_knee_known_answer():
    v = np.arange(0.05, 1.76, 0.05)
    high = np.tanh((1.8 - v) / 0.09) / np.tanh(0.9 / 0.09)
    low = np.tanh(v / 0.07) / np.tanh(0.9 / 0.07)
    knees = model.rail_knee(v, 0.5 * (high + low), 1.8, 0.9)
    assert knees == pytest.approx((0.09, 0.07), rel=1e-3)


def test_rail_knee_rejects_centre_outside():
    v = np.arange(0.05, 1.76, 0.05)
    with pytest.raises(ValueError, match="centre"):
        model.rail_knee(v, np.ones(v.size), 1.8, 2.0)


def test_capacitance_known_answer():
    f = np.logspace(5, 8, 31)
    admittance = 1e-4 + 2j * np.pi * f * 2.9e-12
    assert model.capacitance(f, admittance, 1e6) == pytest.approx(2.9e-12)
    assert model.capacitance(f, -admittance, 1e6) == pytest.approx(-2.9e-12)


def test_capacitance_rejects():
    f = np.logspace(5, 8, 31)
    with pytest.raises(ValueError, match="outside"):
        model.capacitance(f, 1j * f, 1e9)
    with pytest.raises(ValueError, match="garbled"):
        model.capacitance(f, (1j * f)[:-1], 1e6)


def test_one_pole_known_answer():
    f = np.logspace(5, 9, 81)
    transfer = -0.98 / (1 + 1j * f / 21e6)
    low, pole = model.one_pole(f, transfer)
    assert low == pytest.approx(-0.98, rel=1e-3)
    assert pole == pytest.approx(21e6, rel=0.02)
    low, pole = model.one_pole(f, -transfer)
    assert low == pytest.approx(0.98, rel=1e-3)


@pytest.mark.parametrize("transfer, message", [
    (np.full(81, 0.5 + 0j), "no pole"),
    (np.full(81, 0.5j), "not flat"),
    (np.full(80, 0.5 + 0j), "garbled"),
])
def test_one_pole_rejects(transfer, message):
    with pytest.raises(ValueError, match=message):
        model.one_pole(np.logspace(5, 9, 81), transfer)


# ============================================================================
# Comparison
# ============================================================================

def test_ugb_error_both_orders():
    assert model.ugb_error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert model.ugb_error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert model.ugb_error_pct(20.0, 10.0) == pytest.approx(100.0)


@pytest.mark.parametrize("pair", [(0.0, 10.0), (10.0, 0.0), (float("nan"), 10.0), ("x", 10.0), (None, 1.0)])
def test_ugb_error_rejects(pair):
    with pytest.raises(ValueError):
        model.ugb_error_pct(*pair)
