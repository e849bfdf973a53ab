# ============================================================================
# test_noise.py           jitter integrals with known answers
# ============================================================================
import copy
import math

import numpy as np
import pytest

from model import noise
from model.loop import Loop

LOOP = Loop(300e-6, 160e6, 30.0, 6e3, 120e-12, 6e-12, 150e6)


def test_flat_psd_integral():
    f = noise.frequency_grid()
    level = 1e-12
    expected = math.sqrt(level * (noise.BAND_HIGH - noise.BAND_LOW)) / (2 * math.pi * 4.5e9)
    assert noise.rms_jitter(f, np.full_like(f, level), 4.5e9) == pytest.approx(expected, rel=1e-9)


def test_flat_psd_four_times_is_double():
    f = noise.frequency_grid()
    one = noise.rms_jitter(f, np.full_like(f, 1e-12), 4.5e9)
    four = noise.rms_jitter(f, np.full_like(f, 4e-12), 4.5e9)
    assert four == pytest.approx(2 * one)


def test_white_edge_jitter_returns_sigma():
    fref = 150e6
    f = np.linspace(0, fref / 2, 1001)
    psd = np.full_like(f, noise.white_timing(1e-12, fref))
    assert noise.rms_jitter(f, psd, fref) == pytest.approx(1e-12, rel=1e-9)


def silent(params):
    quiet = copy.deepcopy(params)
    quiet["vco"]["noise_white_a2_hz"] = 0.0
    quiet["vco"]["noise_flicker_a2"] = 0.0
    quiet["noise"]["cp_white_a2_hz"] = 0.0
    quiet["noise"]["temp_k"] = 1e-30
    quiet["noise"]["ref_floor_dbc_hz"] = -400.0
    quiet["noise"]["ref_1khz_dbc_hz"] = -400.0
    quiet["divider"]["jitter_s"] = 0.0
    quiet["dtc"]["lsb_s"] = 1e-30
    return quiet


def test_dtc_jitter_inside_the_loop(typical):
    quiet = silent(typical)
    quiet["dtc"]["jitter_s"] = 1e-12
    table = noise.jitter_table(LOOP, quiet)
    assert table["total"] == pytest.approx(table["dtc_divider"], rel=1e-6)
    # the loop passes edge jitter below its bandwidth only, so the output
    # carries well under the 1 ps at the PFD but more than a tenth of it
    assert 0.1e-12 < table["dtc_divider"] < 1e-12
    quiet["dtc"]["jitter_s"] = 2e-12
    assert noise.jitter_table(LOOP, quiet)["dtc_divider"] == pytest.approx(2 * table["dtc_divider"])


def test_vco_white_noise_formula(typical):
    vco = typical["vco"]
    f = np.array([1e6])
    expected = vco["isf_rms"] ** 2 * vco["noise_white_a2_hz"] / (2 * vco["qmax_c"] ** 2 * (2 * math.pi * 1e6) ** 2)
    quiet = copy.deepcopy(typical)
    quiet["vco"]["noise_flicker_a2"] = 0.0
    assert noise.vco_ssb(f, quiet)[0] == pytest.approx(expected)


def test_vco_noise_is_high_passed(typical):
    quiet = silent(typical)
    quiet["vco"]["noise_white_a2_hz"] = typical["vco"]["noise_white_a2_hz"]
    f, psd = noise.output_psd(LOOP, quiet)
    free = 2 * noise.vco_ssb(f, quiet)
    assert psd["vco"][0] < 1e-3 * free[0]
    assert psd["vco"][-1] == pytest.approx(free[-1], rel=0.01)


def test_reference_points():
    assert 10 * math.log10(noise.reference_ssb(1e3, -150, -130)) == pytest.approx(-130, abs=0.05)
    assert 10 * math.log10(noise.reference_ssb(1e9, -150, -130)) == pytest.approx(-150, abs=0.01)


def test_plot_writes_png(typical, tmp_path):
    path = tmp_path / "noise.png"
    noise.plot(LOOP, typical, str(path), "model, typ_1p20V_27C")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
