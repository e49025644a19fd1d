# ----------------------------------------------------------------------------
# test_measure.py  bench measurements against known answers
# ----------------------------------------------------------------------------
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer.measure import (changed_branches, crossing_time, crossover,  # noqa: E402
                                end_current_error, final_value, gain_margin,
                                startup_settling, step_settling, tian_loop_gain)
from railbuffer.rawfile import read_raw  # noqa: E402

CASES = ROOT / "tests" / "cases"
PYTHON = sys.executable


def bench_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([PYTHON, str(ROOT / "benches" / f"{name}.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, check=False)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def write_raw(path, plotname, vectors):
    """Write a real ascii raw file in the ngspice layout."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test record", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [f"{vectors[name][point]:.15e}" for name in names]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Step settling
# ============================================================================

STEP_LOW, STEP_HIGH = 0.3, 1.3
T_UP, T_DOWN, T_END = 1e-6, 6e-6, 12e-6


def step_record(tau_rise, tau_fall, step=1e-9):
    """Input steps at T_UP and T_DOWN, output a first-order lag of each."""
    t = np.arange(0.0, T_END + step / 2, step)
    vin = np.interp(t, [0, T_UP - 1e-9, T_UP + 1e-9, T_DOWN - 1e-9, T_DOWN + 1e-9, T_END],
                    [STEP_LOW, STEP_LOW, STEP_HIGH, STEP_HIGH, STEP_LOW, STEP_LOW])
    height = STEP_HIGH - STEP_LOW
    vout = np.full_like(t, STEP_LOW)
    up = (t >= T_UP) & (t < T_DOWN)
    vout[up] = STEP_HIGH - height * np.exp(-(t[up] - T_UP) / tau_rise)
    top = STEP_HIGH - height * math.exp(-(T_DOWN - T_UP) / tau_rise)
    down = t >= T_DOWN
    vout[down] = STEP_LOW + (top - STEP_LOW) * np.exp(-(t[down] - T_DOWN) / tau_fall)
    return t, vin, vout


def test_crossing_time_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossing_time(t, v, 0.25) == pytest.approx(0.25)
    assert crossing_time(t, v, 0.25, rising=False) == pytest.approx(1.75)
    with pytest.raises(ValueError):
        crossing_time(t, v, 2.0)


def test_first_order_step_settling():
    tau_rise, tau_fall = 50e-9, 80e-9
    t, vin, vout = step_record(tau_rise, tau_fall)
    rise, fall = step_settling(t, vin, vout, tol=1e-3)
    assert rise == pytest.approx(tau_rise * math.log(1.0 / 1e-3), rel=0.02)
    assert fall == pytest.approx(tau_fall * math.log(1.0 / 1e-3), rel=0.02)

    rise, fall = step_settling(t, vin, vout, tol=2e-3)
    assert rise == pytest.approx(tau_rise * math.log(1.0 / 2e-3), rel=0.02)
    assert fall == pytest.approx(tau_fall * math.log(1.0 / 2e-3), rel=0.02)


def test_output_leaving_before_next_edge_midpoint():
    # A 10 ns input edge moves the output before the input reaches 50%, so the
    # rise window must close where the input leaves its plateau.
    tau = 50e-9
    t = np.arange(0.0, T_END, 1e-9)
    vin = np.interp(t, [0, T_UP, T_UP + 10e-9, T_DOWN, T_DOWN + 10e-9, T_END],
                    [STEP_LOW, STEP_LOW, STEP_HIGH, STEP_HIGH, STEP_LOW, STEP_LOW])
    vout = STEP_LOW + np.zeros_like(t)
    for index in range(1, t.size):
        step = t[index] - t[index - 1]
        vout[index] = vout[index - 1] + (vin[index] - vout[index - 1]) * step / tau
    rise, fall = step_settling(t, vin, vout, tol=1e-3)
    assert rise == pytest.approx(tau * math.log(1.0 / 1e-3), rel=0.05)
    assert fall == pytest.approx(tau * math.log(1.0 / 1e-3), rel=0.05)


@pytest.mark.parametrize("tau_rise, tau_fall", [(120e-9, 40e-9), (40e-9, 120e-9)])
def test_worse_edge_reported(tau_rise, tau_fall):
    t, vin, vout = step_record(tau_rise, tau_fall)
    result = bench_script("post_step").step_figures({"time": t, "v(inp)": vin, "v(out)": vout})
    worse = max(tau_rise, tau_fall) * math.log(1e3) * 1e6
    assert result["settle_us"] == pytest.approx(worse, rel=0.02)
    assert result["settle_us"] == max(result["settle_rise_us"], result["settle_fall_us"])


def test_post_step_end_to_end(tmp_path):
    t, vin, vout = step_record(50e-9, 80e-9, step=5e-9)
    write_raw(tmp_path / "step.raw", "Transient Analysis", {"time": t, "v(inp)": vin, "v(out)": vout})
    done = run_post("post_step", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_us"] == pytest.approx(0.080 * math.log(1e3), rel=0.02)


def garble(kind):
    t, vin, vout = step_record(50e-9, 80e-9)
    if kind == "nan":
        vout[9000] = np.nan
    elif kind == "time_backwards":
        t[5000], t[5001] = t[5001], t[5000]
    elif kind == "no_fall":
        vin = np.where(t > T_UP, STEP_HIGH, STEP_LOW)
    elif kind == "two_rises":
        vin = np.where(t > 9e-6, STEP_HIGH, vin)
    elif kind == "unsettled":
        vout = vout + np.where(t > T_DOWN, 5e-3 * np.sin(2 * np.pi * t / 200e-9), 0.0)
    elif kind == "empty":
        t, vin, vout = t[:0], vin[:0], vout[:0]
    elif kind == "short":
        vout = vout[:-1]
    elif kind == "missing":
        vout = None
    return t, vin, vout


@pytest.mark.parametrize("kind", ["nan", "time_backwards", "no_fall", "two_rises",
                                  "unsettled", "empty", "short", "missing"])
def test_garbled_step_fails(kind):
    with pytest.raises(ValueError):
        step_settling(*garble(kind))


def test_post_step_fails_without_record(tmp_path):
    done = run_post("post_step", tmp_path)
    assert done.returncode != 0 and "step.raw" in done.stderr
    write_raw(tmp_path / "step.raw", "Transient Analysis", {"time": [0.0, 1.0], "v(out)": [0.0, 0.0]})
    done = run_post("post_step", tmp_path)
    assert done.returncode != 0 and "v(inp)" in done.stderr


# ----------------------------------------------------------------------------
# Loop gain
# ============================================================================

def deck_parameters(path):
    found = re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", path.read_text(), re.M)
    return {name: float(value) for name, value in found}


def follower_gain(frequency, p):
    s = 2j * np.pi * np.asarray(frequency)
    amplifier = p["a0"] / ((1 + s * p["r1"] * p["c1"]) * (1 + s * p["r2"] * p["c2"]))
    return amplifier * p["rl"] / (p["rl"] + p["ro"] + s * p["rl"] * p["ro"] * p["cl"])


@pytest.fixture(scope="module")
def tian_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("tian")
    done = subprocess.run(["ngspice", "-b", str(CASES / "tian_loop.sp")], cwd=folder,
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_tian_matches_analytic_loop_gain(tian_run):
    vectors, plotname = read_raw(tian_run / "loop.raw")
    assert plotname == "AC Analysis"
    frequency = np.real(vectors["frequency"])
    gain = tian_loop_gain(vectors["vx1"], vectors["ix1"], vectors["vx2"], vectors["ix2"])
    expected = follower_gain(frequency, deck_parameters(CASES / "tian_loop.sp"))

    np.testing.assert_allclose(np.abs(gain), np.abs(expected), rtol=0.01)
    phase_error = np.degrees(np.angle(gain / expected))
    assert np.max(np.abs(phase_error)) < 1.0
    assert abs(np.degrees(np.angle(gain[0]))) < 10 and np.real(gain[0]) > 100


def test_post_loop_on_tian_deck(tian_run):
    done = run_post("post_loop", tian_run)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)

    p = deck_parameters(CASES / "tian_loop.sp")
    ugb = brentq(lambda f: abs(follower_gain(f, p)) - 1, 1e3, 1e9)
    margin = 180 + np.degrees(np.angle(follower_gain(ugb, p)))
    assert result["ugb_mhz"] == pytest.approx(ugb * 1e-6, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=1.0)

    f180 = brentq(lambda f: np.angle(follower_gain(f, p) * -1), 1e5, 1e9)
    assert result["f180_mhz"] == pytest.approx(f180 * 1e-6, rel=0.01)
    assert result["gm_db"] == pytest.approx(-20 * np.log10(abs(follower_gain(f180, p))), abs=0.2)


def test_post_loop_takes_typed_vector_names(tian_run):
    vectors, _ = read_raw(tian_run / "loop.raw")
    typed = {"frequency": vectors["frequency"], "v(vx1)": vectors["vx1"], "i(ix1)": vectors["ix1"],
             "v(vx2)": vectors["vx2"], "i(ix2)": vectors["ix2"]}
    post_loop = bench_script("post_loop")
    assert post_loop.loop_figures(typed) == post_loop.loop_figures(vectors)
    del typed["i(ix2)"]
    with pytest.raises(ValueError, match="ix2"):
        post_loop.loop_figures(typed)


def test_tian_keeps_reverse_path_terms():
    # two-port around the break with transmission both ways: solving both
    # injection runs gives T = (y12 + y21) / (y11 + y22)
    y11, y12, y21, y22 = 1e-3 + 2e-4j, 0.3 - 0.05j, -4e-3 + 1e-3j, 5e-4 + 1e-4j
    runs = []
    for vi, ii in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns vx, vy, i(vi)
        matrix = np.array([[1, -1, 0], [y11, y12, 1], [y21, y22, -1]], dtype=complex)
        vx, _, current = np.linalg.solve(matrix, np.array([vi, ii, 0], dtype=complex))
        runs += [np.array([vx]), np.array([current])]
    gain = tian_loop_gain(*runs)
    assert gain[0] == pytest.approx((y12 + y21) / (y11 + y22), rel=1e-9)


def two_pole(frequency, a0=1e4, pole1=1e3, pole2=5e6):
    s = 1j * np.asarray(frequency)
    return a0 / ((1 + s / pole1) * (1 + s / pole2))


def test_two_pole_crossover():
    frequency = np.logspace(1, 9, 161)
    ugb, margin = crossover(frequency, two_pole(frequency))
    exact = brentq(lambda f: abs(two_pole(f)) - 1, 1e3, 1e9)
    assert ugb == pytest.approx(exact, rel=0.005)
    expected = 180 - math.degrees(math.atan(exact / 1e3) + math.atan(exact / 5e6))
    assert margin == pytest.approx(expected, abs=0.3)


def test_phase_unwrapped_past_minus_180():
    frequency = np.logspace(1, 9, 161)
    gain = 1e3 / (1 + 1j * frequency / 1e5) ** 3
    ugb, margin = crossover(frequency, gain)
    exact = 1e5 * math.sqrt(1e3 ** (2 / 3) - 1)
    assert ugb == pytest.approx(exact, rel=0.005)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(exact / 1e5)), abs=0.3)
    assert margin < 0


def test_three_pole_gain_margin():
    # three equal poles reach -180 degrees at sqrt(3) times the pole
    frequency = np.logspace(1, 9, 161)
    for a0, expected in ((4.0, 20 * math.log10(2)), (16.0, -20 * math.log10(2))):
        f180, margin = gain_margin(frequency, a0 / (1 + 1j * frequency / 1e5) ** 3)
        assert f180 == pytest.approx(math.sqrt(3) * 1e5, rel=0.005)
        assert margin == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("case", ["two_pole", "zero_gain", "nan", "frequency_down"])
def test_gain_margin_fails(case):
    frequency = np.logspace(1, 9, 161)
    gain = 4.0 / (1 + 1j * frequency / 1e5) ** 3
    if case == "two_pole":
        gain = two_pole(frequency)
    elif case == "zero_gain":
        gain[100] = 0
    elif case == "nan":
        gain[80] = np.nan
    elif case == "frequency_down":
        frequency = frequency[::-1]
    with pytest.raises(ValueError):
        gain_margin(frequency, gain)


@pytest.mark.parametrize("case", ["below_one", "never_below", "nan", "frequency_down"])
def test_crossover_fails(case):
    frequency = np.logspace(1, 9, 161)
    gain = two_pole(frequency)
    if case == "below_one":
        gain = gain / 1e5
    elif case == "never_below":
        gain = gain * 1e6 / np.abs(gain)
    elif case == "nan":
        gain[80] = np.nan
    elif case == "frequency_down":
        frequency = frequency[::-1]
    with pytest.raises(ValueError):
        crossover(frequency, gain)


# ----------------------------------------------------------------------------
# Start-up settling
# ============================================================================

START = 9e-6    # vdd through 1.62 V on a 0 to 1.8 V ramp of 10 us


def startup_record():
    t = np.linspace(0.0, 100e-6, 20001)
    vdd = np.minimum(t / 10e-6, 1.0) * 1.8
    after = np.clip(t - START, 0.0, None)
    alive = t >= START

    def branch(final, tau):
        # enters the 10% band for good at START + tau ln 5
        return np.where(alive, final * (1 + 0.5 * np.exp(-after / tau)), 0.0)

    currents = {"i(@m.xfast[id])": branch(20e-6, 5e-6),
                "i(@m.xslow[id])": branch(-5e-6, 10e-6),
                "i(@m.xleak[id])": 5e-9 * np.sin(2 * np.pi * t / 7e-6)}
    return t, vdd, currents


def test_startup_slowest_branch_in_both_orders():
    t, vdd, currents = startup_record()
    for order in (list(currents), list(reversed(currents))):
        settle, worst, count = startup_settling(t, vdd, {name: currents[name] for name in order})
        assert settle == pytest.approx(10e-6 * math.log(5), rel=0.01)
        assert worst == "i(@m.xslow[id])"
        assert count == 2


IDLE = {"i(@m.xfast[id])": 20e-6, "i(@m.xslow[id])": -5e-6, "i(@m.xleak[id])": 1e-12,
        "i(vdd)": -1e-3}


def startup_run(folder, idle=None, plotname="Transient Analysis"):
    """startup.raw from startup_record and idle.raw, a transient holding each idle value."""
    t, vdd, currents = startup_record()
    vectors = {"time": t[::10], "v(vdd)": vdd[::10], "i(vdd)": np.full(len(t[::10]), -1e-3)}
    vectors.update({name: values[::10] for name, values in currents.items()})
    write_raw(folder / "startup.raw", "Transient Analysis", vectors)
    idle = dict(IDLE if idle is None else idle)
    steady = {"time": np.linspace(0, 60e-6, 301)}
    steady.update({name: np.full(301, value) for name, value in idle.items()})
    write_raw(folder / "idle.raw", plotname, steady)


def test_post_startup_end_to_end(tmp_path):
    startup_run(tmp_path)
    done = run_post("post_startup", tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result.pop("end_current_pct") == pytest.approx(0, abs=1e-9)
    assert result == pytest.approx({"settle_us": 10 * math.log(5), "branches": 2, "final_iq_ua": 1000,
                                    "idle_iq_ua": 1000, "end_branch_changes": 0}, rel=0.01)
    lines = done.stdout.splitlines()
    assert "slowest: i(@m.xslow[id])" in lines
    assert "counted at one state only: none" in lines


@pytest.mark.parametrize("idle_supply, expected", [(-0.98e-3, 100 / 49), (-1.02e-3, -100 / 51)])
def test_post_startup_end_current_against_idle(tmp_path, idle_supply, expected):
    startup_run(tmp_path, dict(IDLE, **{"i(vdd)": idle_supply}))
    done = run_post("post_startup", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["end_current_pct"] == pytest.approx(expected, rel=1e-4)


def test_post_startup_names_branches_of_another_state(tmp_path):
    # xslow off and xleak on at idle: the ramp ended elsewhere
    startup_run(tmp_path, dict(IDLE, **{"i(@m.xslow[id])": 2e-9, "i(@m.xleak[id])": -50e-9}))
    done = run_post("post_startup", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["end_branch_changes"] == 2
    assert "counted at one state only: i(@m.xleak[id]) i(@m.xslow[id])" in done.stdout.splitlines()


@pytest.mark.parametrize("case, message", [
    ("no_idle", "idle.raw: cannot read"),
    ("operating_point", "a transient expected"),
    ("unsaved", "i(@m.xslow[id]) missing"),
    ("idle_only", "saved at idle only: i(@m.xextra[id])"),
    ("nan", "idle.raw: i(vdd): signal holds non-finite values")])
def test_post_startup_fails_on_idle_record(tmp_path, case, message):
    idle, plotname = dict(IDLE), "Transient Analysis"
    if case == "operating_point":
        plotname = "Operating Point"
    elif case == "unsaved":
        del idle["i(@m.xslow[id])"]
    elif case == "idle_only":
        idle["i(@m.xextra[id])"] = 1e-6
    elif case == "nan":
        idle["i(vdd)"] = float("nan")
    startup_run(tmp_path, idle, plotname)
    if case == "no_idle":
        (tmp_path / "idle.raw").unlink()
    done = run_post("post_startup", tmp_path)
    assert done.returncode != 0
    assert message in done.stderr


@pytest.mark.parametrize("case", ["never_settles", "no_supply", "all_below_floor", "nan"])
def test_startup_fails(case):
    t, vdd, currents = startup_record()
    if case == "never_settles":
        currents["i(@m.xring[id])"] = 1e-6 * (1 + 0.3 * np.sin(2 * np.pi * t / 3e-6))
    elif case == "no_supply":
        vdd = vdd * 0.85
    elif case == "all_below_floor":
        currents = {"i(@m.xleak[id])": currents["i(@m.xleak[id])"]}
    elif case == "nan":
        currents["i(@m.xfast[id])"][100] = np.nan
    with pytest.raises(ValueError):
        startup_settling(t, vdd, currents)


def test_post_startup_fails_without_supply_current(tmp_path):
    startup_run(tmp_path)
    vectors, _ = read_raw(tmp_path / "startup.raw")
    del vectors["i(vdd)"]
    write_raw(tmp_path / "startup.raw", "Transient Analysis", vectors)
    done = run_post("post_startup", tmp_path)
    assert done.returncode != 0
    assert "i(vdd) missing" in done.stderr


# ----------------------------------------------------------------------------
# End state after start-up
# ============================================================================

def test_final_value_of_a_ramp():
    t = np.linspace(0.0, 1e-3, 1001)
    assert final_value(t, 2.0 * t) == pytest.approx(2 * 0.995e-3, rel=1e-9)
    assert final_value(t, 2.0 * t, share=0.1) == pytest.approx(2 * 0.95e-3, rel=1e-9)


def test_final_value_averages_out_trapezoidal_ringing():
    t = np.linspace(0.0, 1.0, 10001)
    ringing = 5e-6 + 1e-6 * (-1.0) ** np.arange(t.size)
    assert abs(ringing[-1] - 5e-6) == pytest.approx(1e-6)
    assert final_value(t, ringing) == pytest.approx(5e-6, rel=1e-9)


@pytest.mark.parametrize("case", ["nan", "short", "time_backwards", "missing", "no_share", "wide_share"])
def test_final_value_fails(case):
    t = np.linspace(0.0, 1e-3, 1001)
    values, share = 2.0 * t, 0.01
    if case == "nan":
        values[-3] = np.nan
    elif case == "short":
        values = values[:-1]
    elif case == "time_backwards":
        t[-2], t[-1] = t[-1], t[-2]
    elif case == "missing":
        values = None
    elif case == "no_share":
        share = 0
    elif case == "wide_share":
        share = 2
    with pytest.raises(ValueError):
        final_value(t, values, share)


def test_end_current_error_in_both_orders():
    assert end_current_error(-1.02e-3, -1e-3) == pytest.approx(0.02, rel=1e-9)
    assert end_current_error(-1e-3, -1.02e-3) == pytest.approx(-0.02 / 1.02, rel=1e-9)
    assert end_current_error(-2e-3, -1e-3) == pytest.approx(1.0, rel=1e-9)


def test_end_current_error_keeps_the_sign():
    assert end_current_error(1e-3, -1e-3) == pytest.approx(-2.0, rel=1e-9)


@pytest.mark.parametrize("end, idle", [(-1e-3, 0.0), (float("nan"), -1e-3), (-1e-3, None),
                                       ("1e-3 uA", -1e-3)])
def test_end_current_error_fails(end, idle):
    with pytest.raises(ValueError):
        end_current_error(end, idle)


def test_changed_branches_by_magnitude():
    end = {"a": 20e-9, "b": 5e-9, "c": -1e-6, "d": -10e-9, "e": 3e-9}
    idle = {"a": -20e-9, "b": 15e-9, "c": 2e-9, "d": 10e-9, "e": -4e-9}
    assert changed_branches(end, idle) == ["b", "c"]
    assert changed_branches(idle, end) == ["b", "c"]
    assert changed_branches(end, idle, floor=3.5e-9) == ["c", "e"]


@pytest.mark.parametrize("case", ["missing", "extra", "nan", "empty", "garbled"])
def test_changed_branches_fails(case):
    end = {"a": 20e-9, "b": 5e-9}
    idle = {"a": 20e-9, "b": 5e-9}
    if case == "missing":
        del idle["b"]
    elif case == "extra":
        end["c"] = 1e-6
    elif case == "nan":
        end["a"] = float("nan")
    elif case == "empty":
        end, idle = {}, {}
    elif case == "garbled":
        idle["b"] = "5n"
    with pytest.raises(ValueError):
        changed_branches(end, idle)


# ----------------------------------------------------------------------------
# Input core margins from its nets
# ============================================================================

CORE_NETS = {"vdd": 1.8, "xdut.ns": 0.4, "xdut.ps": 1.1,
             "xdut.dn1": 1.62, "xdut.dn2": 1.6, "xdut.dp1": 0.2, "xdut.dp2": 0.25}


def headroom_record():
    t = np.linspace(0.0, 30e-6, 601)
    flat = {"v(vdd)": 1.8, "v(inp)": 0.9, "v(iref)": 1.2, "v(xdut.iin)": 1.0,
            "v(xdut.gp)": 1.3, "v(xdut.gn)": 0.6, "v(xdut.vabp)": 0.5, "v(xdut.vabn)": 1.2}
    flat.update({f"v({name})": value for name, value in CORE_NETS.items() if name != "vdd"})
    vectors = {"time": t}
    vectors.update({name: np.full(t.size, value) for name, value in flat.items()})
    for device, vds, vdsat in (("xwilson.xm2a", 0.5, 0.1), ("xwilson.xm3a", 0.6, 0.1),
                               ("xsum.xmb2", 0.3, 0.2)):
        stem = f"v(@m.xdut.{device}.msky130_fd_pr__nfet_01v8_lvt"
        vectors[f"{stem}[vds])"] = np.full(t.size, vds)
        vectors[f"{stem}[vdsat])"] = np.full(t.size, vdsat)
        vectors[f"{stem}[vgs])"] = np.full(t.size, 0.45)
    for device, kind, quarter in (("xout.xmopa", "pfet", True), ("xout.xmopb", "pfet", False),
                                  ("xout.xmona", "nfet", True), ("xout.xmonb", "nfet", False)):
        sign = -1.0 if kind == "pfet" else 1.0
        level = np.where(t < 15e-6, 20e-6, np.where(t < 25e-6, 8e-6, 30e-6))
        vectors[f"i(@m.xdut.{device}.msky130_fd_pr__{kind}_01v8_lvt[id])"] = (
            sign * level * (1.0 if quarter else 3.0))
    return vectors


def test_core_figures_from_nets():
    core = bench_script("post_headroom").core_figures
    figures = core(CORE_NETS.__getitem__, ("n", "p"))
    assert figures == pytest.approx({"core_tail_n_mv": 0.4, "core_pair_n_mv": 1.2,
                                     "core_tail_p_mv": 0.7, "core_pair_p_mv": 0.85})
    assert set(core(CORE_NETS.__getitem__, ("p",))) == {"core_tail_p_mv", "core_pair_p_mv"}


@pytest.mark.parametrize("low, high", [("xdut.dn1", "xdut.dn2"), ("xdut.dn2", "xdut.dn1")])
def test_core_pair_takes_the_lower_drain(low, high):
    nets = dict(CORE_NETS, **{low: 0.9, high: 1.5})
    figures = bench_script("post_headroom").core_figures(nets.__getitem__, ("n",))
    assert figures["core_pair_n_mv"] == pytest.approx(0.5)


def test_headroom_figures_read_the_core_at_its_nets():
    figures, tightest = bench_script("post_headroom").headroom_figures(headroom_record())
    assert figures["sat_margin_mv"] == pytest.approx(100)
    assert figures["pair_vgs_n_mv"] == pytest.approx(500)
    assert figures["pair_vsg_p_mv"] == pytest.approx(200)
    assert figures["core_pair_p_mv"] == pytest.approx(850)
    assert tightest[1] == "xsum.xmb2"


def test_headroom_output_currents_per_plateau():
    figures, _ = bench_script("post_headroom").headroom_figures(headroom_record())
    assert figures["iout_p_idle_ua"] == pytest.approx(80)
    assert figures["iout_n_near_vss_ua"] == pytest.approx(32)
    assert figures["iout_p_near_vdd_ua"] == pytest.approx(120)


def test_headroom_output_current_missing_fails():
    vectors = headroom_record()
    del vectors["i(@m.xdut.xout.xmonb.msky130_fd_pr__nfet_01v8_lvt[id])"]
    with pytest.raises(ValueError, match="xout.xmonb"):
        bench_script("post_headroom").headroom_figures(vectors)


@pytest.mark.parametrize("case", ["no_ns", "core_by_name", "nan"])
def test_headroom_figures_fail(case):
    vectors = headroom_record()
    if case == "no_ns":
        del vectors["v(xdut.ns)"]
    elif case == "core_by_name":
        stem = "v(@m.xdut.xpairs.xmn1.msky130_fd_pr__nfet_01v8_lvt"
        vectors[f"{stem}[vds])"] = vectors[f"{stem}[vdsat])"] = vectors["v(vdd)"]
    elif case == "nan":
        vectors["v(xdut.ps)"][300] = np.nan
    with pytest.raises(ValueError):
        bench_script("post_headroom").headroom_figures(vectors)


def core_device_record(margins):
    t = np.linspace(0.0, 30e-6, 601)
    vectors = {"time": t}
    for device in ("xmn1", "xmn2", "xmnt", "xmntr", "xmp1", "xmp2", "xmpt", "xmptr"):
        stem = f"v(@m.xdut.xpairs.{device}.msky130_fd_pr__nfet_01v8"
        vectors[f"{stem}[vds])"] = np.full(t.size, 0.1 + margins.get(device, 0.3))
        vectors[f"{stem}[vdsat])"] = np.full(t.size, 0.1)
    return vectors


@pytest.mark.parametrize("tight, loose", [("xmp1", "xmp2"), ("xmp2", "xmp1")])
def test_core_devices_worst_in_both_orders(tight, loose):
    figures, tightest = bench_script("post_headroom_core").core_figures(
        core_device_record({tight: 0.02, loose: 0.04}))
    assert figures["core_sat_margin_mv"] == pytest.approx(20)
    assert figures[f"{loose}_margin_mv"] == pytest.approx(40)
    assert tightest[1] == f"xpairs.{tight}"


def test_core_devices_cut_off_near_a_rail_are_left_out():
    vectors = core_device_record({})
    stem = "v(@m.xdut.xpairs.xmnt.msky130_fd_pr__nfet_01v8"
    vectors[f"{stem}[vds])"] = np.where(vectors["time"] > 15e-6, 0.0, 0.4)
    vectors[f"{stem}[vds])"][vectors["time"] > 25e-6] = 0.4
    figures, _ = bench_script("post_headroom_core").core_figures(vectors)
    assert figures["core_sat_margin_mv"] == pytest.approx(300)


def test_core_devices_fail_when_one_is_missing():
    vectors = core_device_record({})
    del vectors["v(@m.xdut.xpairs.xmpt.msky130_fd_pr__nfet_01v8[vds])"]
    del vectors["v(@m.xdut.xpairs.xmpt.msky130_fd_pr__nfet_01v8[vdsat])"]
    with pytest.raises(ValueError):
        bench_script("post_headroom_core").core_figures(vectors)


def test_headroom_needs_every_saved_device():
    script = bench_script("post_headroom")
    saved = script.saved_devices(ROOT / "benches" / "headroom.sp")
    assert {"xout.xmopa", "xout.xmopb", "xbias.xmrp1a", "xsum.xmc2"} <= saved
    assert not any(name.startswith("xpairs.") for name in saved)
    with pytest.raises(ValueError, match="saved devices missing"):
        script.headroom_notes(headroom_record())
# ----------------------------------------------------------------------------
# Held trim code split
# ============================================================================

def split_offsets(zero, step):
    """Offsets of a linear trim, zero and step keyed by (temperature, lowpower)."""
    offsets = {}
    for (temperature, lowpower), offset in zero.items():
        for sign, magnitude in ((0, 0), (0, 31), (1, 31)):
            code = -magnitude if sign else magnitude
            offsets[(temperature, lowpower, sign, magnitude)] = offset + code * step[(temperature, lowpower)]
    return offsets


SPLIT_ZERO = {(27, 0): 2.0e-3, (27, 1): 2.3e-3, (-40, 0): 2.1e-3, (-40, 1): 2.4e-3,
              (85, 0): 1.9e-3, (85, 1): 2.2e-3}
SPLIT_STEP = {(27, 0): 0.30e-3, (27, 1): 0.27e-3, (-40, 0): 0.24e-3, (-40, 1): 0.22e-3,
              (85, 0): 0.36e-3, (85, 1): 0.33e-3}


def test_split_known_answer():
    split = bench_script("trim_split").split
    found = split(split_offsets(SPLIT_ZERO, SPLIT_STEP), -7)
    assert found == pytest.approx({"shift_mv": 0.3e-3, "step_term_mv": 0.21e-3,
                                   "step_ratio": 0.9, "step_cold_pct": -0.2,
                                   "step_hot_pct": 0.2}, rel=1e-9)


def test_split_follows_sign_of_code():
    split = bench_script("trim_split").split
    offsets = split_offsets(SPLIT_ZERO, SPLIT_STEP)
    assert split(offsets, 7)["step_term_mv"] == pytest.approx(-split(offsets, -7)["step_term_mv"])


@pytest.mark.parametrize("case", ["missing", "nan", "reversed"])
def test_split_fails(case):
    split = bench_script("trim_split").split
    offsets = split_offsets(SPLIT_ZERO, SPLIT_STEP)
    if case == "missing":
        del offsets[(85, 0, 1, 31)]
    elif case == "nan":
        offsets[(27, 1, 0, 0)] = float("nan")
    else:
        offsets = split_offsets(SPLIT_ZERO, {key: -value for key, value in SPLIT_STEP.items()})
    with pytest.raises(ValueError):
        split(offsets, 3)
