# ----------------------------------------------------------------------------
# test_load_sweep.py  loop margins and overshoot read from run folders
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import figures, run_post

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer import load_sweep  # noqa: E402
from railbuffer.measure import gain_margin  # noqa: E402

FREQUENCY = 1e3 * 10 ** (np.arange(241) / 40)


def write_loop(path, gain):
    """Complex ascii loop.raw whose Tian probes give the loop gain exactly."""
    # with ix1 = vx2 = ix2 = 0 the probe reads vx1, and T = vx1 / (1 - vx1)
    vectors = {"frequency": FREQUENCY.astype(complex), "vx1": gain / (1 + gain),
               "ix1": np.zeros(FREQUENCY.size, complex), "vx2": np.zeros(FREQUENCY.size, complex),
               "ix2": np.zeros(FREQUENCY.size, complex)}
    lines = ["Title: test record", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(vectors)}", f"No. Points: {FREQUENCY.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    lines.append("Values:")
    for point in range(FREQUENCY.size):
        values = [f"{vector[point].real:.15e},{vector[point].imag:.15e}" for vector in vectors.values()]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def three_poles(a0=4.0, pole=1e5):
    return a0 / (1 + 1j * FREQUENCY / pole) ** 3


def one_pole(a0=1e4, pole=1e3):
    return a0 / (1 + 1j * FREQUENCY / pole)


def write_step(path, overshoot="8.9147131771e+00"):
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.log").write_text(f"step_mv = 9.99e+00\novershoot_pct = {overshoot}\n")


# ============================================================================
# Folder names
# ============================================================================

@pytest.mark.parametrize("name, expected", [
    ("ss_cold_cload_4.7p_lowpower_1.0_rail_2.0", ("ss_cold", 4.7e-12, 1, 2)),
    ("tt_cload_47p_lowpower_0_rail_1", ("tt", 47e-12, 0, 1)),
    ("ff_hot_cload_1e-11_lowpower_1.0", ("ff_hot", 10e-12, 1, 0)),
])
def test_place_of_run_folder(name, expected):
    corner, load, lowpower, rail = load_sweep.place(name)
    assert (corner, lowpower, rail) == (expected[0], expected[2], expected[3])
    assert load == pytest.approx(expected[1], rel=1e-12)


@pytest.mark.parametrize("name", ["tt_lowpower_0", "tt_cload_22p_lowpower_2", "tt_cload_22x_lowpower_0"])
def test_unnamed_folder_fails(name):
    with pytest.raises(ValueError):
        load_sweep.place(name)


# ============================================================================
# Loop margins
# ============================================================================

def test_margins_agree_with_post_loop(tmp_path):
    run = tmp_path / "tt_cload_22p_lowpower_0.0_rail_0.0"
    write_loop(run / "loop.raw", three_poles())
    done = run_post("post_loop", run)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    found = load_sweep.loops(tmp_path)[("tt", 22e-12, 0, 0)]
    for name in ("ugb_mhz", "pm_deg", "f180_mhz", "gm_db"):
        assert found[name] == pytest.approx(printed[name], rel=1e-5)
    assert found["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_no_phase_crossover_leaves_gain_margin_out(tmp_path):
    run = tmp_path / "tt_cload_2p_lowpower_1.0_rail_1.0"
    write_loop(run / "loop.raw", one_pole())
    done = run_post("post_loop", run)
    assert done.returncode == 0, done.stderr
    assert set(figures(done.stdout)) == {"ugb_mhz", "pm_deg"}
    assert "gain margin not found" in done.stdout

    found = load_sweep.loops(tmp_path)[("tt", 2e-12, 1, 1)]
    assert found["gm_db"] is None and found["f180_mhz"] is None
    assert found["pm_deg"] == pytest.approx(90, abs=0.5)


def test_missing_record_fails(tmp_path):
    (tmp_path / "tt_cload_2p_lowpower_0.0_rail_0.0").mkdir()
    with pytest.raises(ValueError, match="loop.raw"):
        load_sweep.loops(tmp_path)
    with pytest.raises(ValueError, match="no run folders"):
        load_sweep.loops(tmp_path / "absent")


# ============================================================================
# Overshoot
# ============================================================================

def test_overshoot_from_run_log(tmp_path):
    write_step(tmp_path / "ss_cold_cload_10p_lowpower_1.0", "1.17e-01")
    assert load_sweep.steps(tmp_path) == {("ss_cold", 10e-12, 1): pytest.approx(0.117)}


@pytest.mark.parametrize("overshoot", ["nan", "garbled"])
def test_garbled_overshoot_fails(tmp_path, overshoot):
    write_step(tmp_path / "tt_cload_10p_lowpower_0.0", overshoot)
    with pytest.raises(ValueError, match="overshoot_pct"):
        load_sweep.steps(tmp_path)


# ============================================================================
# Table and plot
# ============================================================================

def test_table_and_plot(tmp_path):
    loops, steps = tmp_path / "loops", tmp_path / "steps"
    for load, gain in (("10p", three_poles()), ("47p", one_pole())):
        for lowpower in (0, 1):
            for rail in (0, 1, 2):
                write_loop(loops / f"tt_cload_{load}_lowpower_{lowpower}.0_rail_{rail}.0" / "loop.raw", gain)
    for lowpower in (0, 1):
        write_step(steps / f"tt_cload_22p_lowpower_{lowpower}.0")

    output = tmp_path / "load.rst"
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "load_sweep_table.py"), str(loops), str(steps),
                           str(output)], cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert text.startswith(".. Generated by doc/load_sweep_table.py")
    assert text.count(".. list-table::") == 3
    _, margin = gain_margin(FREQUENCY, three_poles())
    assert "A dash marks a loop" in text and f"     - {margin:.3g}\n" in text
    assert "Overshoot at 22 pF (%)" in text and "     - 8.91\n" in text

    picture = tmp_path / "margins.png"
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plot_load_margins.py"), str(loops), str(picture)],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
