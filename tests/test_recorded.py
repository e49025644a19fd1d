# ----------------------------------------------------------------------------
# test_recorded.py  post scripts of the recorded datasheet figures
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from test_measure import figures, run_post, write_raw

# ----------------------------------------------------------------------------
# Noise
# ============================================================================

FREQUENCY = 10.0 * 10 ** (np.arange(121) / 20)
GAIN = 2.0
BODY = "onoise_r.xdut.xbias.xrbcpa.rbody"
HEAD = "onoise_r.xdut.xbias.xrbcpa.rhead"
OTHER_BODY = "onoise_r.xdut.xtmaster.xrdrop1.rbody"


def noise_record(body=3e-9, head=4e-9, other=1e-12, frequency=FREQUENCY):
    """Flat spectra with an output gain of GAIN over the input."""
    referred = np.full(frequency.size, 100e-9)
    return {"frequency": frequency,
            "inoise_spectrum": referred,
            "onoise_spectrum": GAIN * referred,
            "onoise_rin": np.full(frequency.size, GAIN * 4.07e-9),
            "onoise.m.xdut.xout.xmona.msky130_fd_pr__nfet_01v8_lvt": GAIN * 0.9 * referred,
            BODY: np.full(frequency.size, body),
            HEAD: np.full(frequency.size, head),
            OTHER_BODY: np.full(frequency.size, other)}


def post_noise(tmp_path, vectors):
    write_raw(tmp_path / "noise.raw", "Noise Spectral Density Curves", vectors)
    return run_post("post_noise", tmp_path)


def test_noise_figures_referred_to_the_input(tmp_path):
    done = post_noise(tmp_path, noise_record())
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["noise_1k_nv"] == pytest.approx(100.0, rel=1e-9)
    assert found["noise_100k_nv"] == pytest.approx(100.0, rel=1e-9)
    assert found["source_1k_nv"] == pytest.approx(4.07, rel=1e-6)
    assert found["res_high_po_1k_nv"] == pytest.approx(math.hypot(3, 4, 1e-3) / GAIN, rel=1e-6)


@pytest.mark.parametrize("body, head, loudest", [(3e-9, 4e-9, "rhead"), (4e-9, 3e-9, "rbody")])
def test_loudest_poly_element_in_both_orders(tmp_path, body, head, loudest):
    done = post_noise(tmp_path, noise_record(body=body, head=head))
    assert done.returncode == 0, done.stderr
    assert f"loudest r.xdut.xbias.xrbcpa.{loudest} at 0.02 " in done.stdout


def test_silent_poly_elements_are_said_so(tmp_path):
    done = post_noise(tmp_path, noise_record(body=0.0, head=0.0, other=0.0))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["res_high_po_1k_nv"] == 0
    assert "all 3 elements are silent" in done.stdout


def test_noise_fails(tmp_path):
    vectors = noise_record()
    for name in (BODY, HEAD, OTHER_BODY):
        del vectors[name]
    done = post_noise(tmp_path, vectors)
    assert done.returncode != 0 and "res_high_po" in done.stderr

    done = post_noise(tmp_path, noise_record(frequency=FREQUENCY * 1.01))
    assert done.returncode != 0 and "no point at 1000 Hz" in done.stderr

    vectors = noise_record()
    vectors["inoise_spectrum"] = vectors["inoise_spectrum"].copy()
    vectors["inoise_spectrum"][40] = np.nan
    done = post_noise(tmp_path, vectors)
    assert done.returncode != 0 and "non-finite" in done.stderr


# ----------------------------------------------------------------------------
# Harmonic distortion
# ============================================================================

def thd_record(second, cycles=5):
    t = 1e-3 + 0.5e-6 * np.arange(int(round(cycles * 2000)) + 1)
    phase = 2 * math.pi * 1e3 * t
    source = 0.9 + 0.6 * np.sin(phase)
    return {"time": t, "v(in)": source, "v(out)": source + second * np.cos(2 * phase)}


def test_post_thd_end_to_end(tmp_path):
    write_raw(tmp_path / "thd.raw", "Transient Analysis", thd_record(6e-5))
    done = run_post("post_thd", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["thd_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert found["thd_source_dbc"] < -200


def test_post_thd_fails_on_a_partial_period(tmp_path):
    write_raw(tmp_path / "thd.raw", "Transient Analysis", thd_record(6e-5, cycles=4.5))
    done = run_post("post_thd", tmp_path)
    assert done.returncode != 0 and "periods" in done.stderr
    (tmp_path / "thd.raw").unlink()
    done = run_post("post_thd", tmp_path)
    assert done.returncode != 0 and "thd.raw" in done.stderr
