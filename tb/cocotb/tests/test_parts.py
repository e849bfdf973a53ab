# ============================================================================
# test_parts.py           unit tests of the logic bench's own parts
# ============================================================================

import json
import os
import sys
from types import SimpleNamespace

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", "..", ".."))
sys.path[:0] = [os.path.join(HERE, ".."), ROOT, os.path.join(ROOT, "tests", "cases")]

import ctrl_cases  # noqa: E402
import loop_bench  # noqa: E402
import model_params_corners  # noqa: E402
import run_logic  # noqa: E402
from model.params import ParameterError, load  # noqa: E402

TYPICAL = os.path.join(ROOT, "tests", "cases", "model_params_typ.json")


# ---- results file ---------------------------------------------------------------
RESULTS = """<testsuites><testsuite name="m">
<testcase name="good"/>
<testcase name="missed"><failure message="band 7 kept&#10;assert 1 == 2" type="AssertionError"/></testcase>
<testcase name="broken"><failure message="plant has no event left" type="RuntimeError"/></testcase>
</testsuite></testsuites>"""


def test_results_verdicts(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    results = run_logic.read_results(path)
    assert results["good"] == ("PASS", "", False)
    assert results["missed"] == ("FAIL", "band 7 kept", False)
    assert results["broken"] == ("FAIL", "RuntimeError: plant has no event left", True)


def test_results_missing_file(tmp_path):
    with pytest.raises(run_logic.BenchError):
        run_logic.read_results(tmp_path / "results.xml")


def test_results_garbled(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:80])
    with pytest.raises(run_logic.BenchError):
        run_logic.read_results(path)


# ---- output words -------------------------------------------------------------------
def test_output_words():
    ref_word = (5 << 14) | (1 << 13) | (2 << 11) | (1 << 10) | (0 << 9) | (1 << 8) | (6 << 5) | 19
    div_word = (13 << 15) | (301 << 6) | 45
    out = loop_bench.Outputs(ref_word, div_word)
    assert (out.state, out.en, out.vstep, out.hold, out.pfd_rst, out.div_rst) == (5, 1, 2, 1, 0, 1)
    assert (out.trim, out.band, out.p, out.code, out.btrim) == (6, 19, 13, 301, 45)


def test_vstep_signs():
    assert loop_bench.VSTEP[1] == 1 and loop_bench.VSTEP[2] == -1 and loop_bench.VSTEP[0] == 0


# ---- channel and gain -------------------------------------------------------------------
def test_channel_word():
    assert loop_bench.channel_word(30 + 1 / 3) == (30 << 16) + 21845
    assert loop_bench.channel_word(4.5001e9 / 150e6) == (30 << 16) + 44


def test_ideal_gain_straight_line():
    params = {"fref_hz": 150e6, "dtc": {"lsb_s": 0.7e-12, "inl_s": [0.0] * 512}}
    t_vco = 1 / (30.5 * 150e6)
    assert loop_bench.ideal_gain(params, 30.5) == pytest.approx(64 * t_vco / 0.7e-12, rel=1e-9)


def test_ideal_gain_follows_slope():
    # an INL that adds 10 % slope must give 10 % less g
    inl = [0.07e-12 * code for code in range(512)]
    params = {"fref_hz": 150e6, "dtc": {"lsb_s": 0.7e-12, "inl_s": inl}}
    plain = 64 / (30.5 * 150e6) / 0.7e-12
    assert loop_bench.ideal_gain(params, 30.5) == pytest.approx(plain / 1.1, rel=1e-6)


def test_params_changes():
    params = loop_bench.params_for(TYPICAL, **{"bbpd.offset_s": -2e-12})
    assert params["bbpd"]["offset_s"] == -2e-12
    assert params["fref_hz"] == pytest.approx(1e12 / 6667)
    with pytest.raises(KeyError):
        loop_bench.params_for(TYPICAL, **{"bbpd.ofset_s": 0.0})


def test_params_missing_file(tmp_path):
    with pytest.raises(ParameterError):
        loop_bench.params_for(str(tmp_path / "none.json"))


# ---- settling time ----------------------------------------------------------------------
def settling_bench(errors):
    plant = SimpleNamespace(pfd_errors=errors)
    return SimpleNamespace(plant=plant, origin_ps=0, start_ps=0)


def test_settle_time_known():
    period = 1e-12 * 6667
    errors = [(k * period, (50e-12 if k < 100 else 8e-12) + (1e-12 if k % 2 else -1e-12))
              for k in range(600)]
    settled, point = ctrl_cases.settle_time(settling_bench(errors), 0.0)
    assert settled == pytest.approx(100 * period)
    assert point == pytest.approx(8e-12, abs=0.1e-12)


def test_settle_time_late_excursion():
    period = 1e-12 * 6667
    errors = [(k * period, 8e-12) for k in range(600)]
    errors[450] = (450 * period, 30e-12)
    settled, _ = ctrl_cases.settle_time(settling_bench(errors), 0.0)
    assert settled == pytest.approx(451 * period)


def test_settle_time_too_short():
    errors = [(k * 6.667e-9, 8e-12) for k in range(100)]
    assert ctrl_cases.settle_time(settling_bench(errors), 0.0) == (None, None)


# ---- corner parameter files ---------------------------------------------------------------
def test_corner_derivation():
    with open(TYPICAL) as handle:
        typical = json.load(handle)
    corner = model_params_corners.CORNERS["slow"]
    slow = model_params_corners.derive(typical, corner)
    assert slow["corner"] == "slow_1p14V_125C"
    assert slow["dtc"]["lsb_s"] == 0.9641e-12
    ratio = corner["inl"] / model_params_corners.TYPICAL_INL
    assert slow["dtc"]["inl_s"][0] == pytest.approx(typical["dtc"]["inl_s"][0] * ratio, rel=1e-6)

    # band curves are the slow table, not a scaled typical one
    bands = {band["band"]: band for band in slow["vco"]["bands"]}
    assert sorted(bands) == [0, 8, 16, 24, 31]
    assert bands[16]["vctrl_v"] == typical["vco"]["bands"][2]["vctrl_v"]
    assert bands[16]["freq_hz"][2] == 4419.810e6
    assert bands[31]["freq_hz"][-1] == 4830.121e6
    assert bands[0]["freq_hz"][0] < typical["vco"]["bands"][0]["freq_hz"][0]


def test_corner_files_match_generator():
    with open(TYPICAL) as handle:
        typical = json.load(handle)
    for key, corner in model_params_corners.CORNERS.items():
        with open(os.path.join(ROOT, "tests", "cases", f"model_params_{key}.json")) as handle:
            written = json.load(handle)
        assert written == json.loads(json.dumps(model_params_corners.derive(typical, corner)))


def test_corner_files_load(tmp_path):
    with open(TYPICAL) as handle:
        typical = json.load(handle)
    path = tmp_path / "fast.json"
    path.write_text(json.dumps(model_params_corners.derive(typical, model_params_corners.CORNERS["fast"])))
    assert load(str(path))["dtc"]["lsb_s"] == 0.5522e-12


def test_corner_missing_key():
    with open(TYPICAL) as handle:
        typical = json.load(handle)
    del typical["vco"]
    with pytest.raises(KeyError):
        model_params_corners.derive(typical, model_params_corners.CORNERS["fast"])
