# ============================================================================
# test_params.py          parameter file checks
# ============================================================================
import json
import subprocess
import sys

import pytest

from model.params import ParameterError, load
from model.tests.conftest import ROOT


def write(tmp_path, data):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return str(path)


def test_typical_file_loads(typical):
    assert typical["corner"] == "typ_1p20V_27C"
    assert len(typical["dtc"]["inl_s"]) == 512


def test_missing_file(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        load(str(tmp_path / "none.json"))


def test_garbled_json(tmp_path):
    with pytest.raises(ParameterError, match="not valid JSON"):
        load(write(tmp_path, '{"corner": "typ",'))


def test_missing_key(tmp_path, raw):
    del raw["pump"]["gain_a"]
    with pytest.raises(ParameterError, match=r"missing key pump\.gain_a"):
        load(write(tmp_path, raw))


def test_wrong_type(tmp_path, raw):
    raw["filter"]["r_ohm"] = "6k"
    with pytest.raises(ParameterError, match=r"filter\.r_ohm must be a number"):
        load(write(tmp_path, raw))


def test_boolean_is_not_a_number(tmp_path, raw):
    raw["fref_hz"] = True
    with pytest.raises(ParameterError, match="fref_hz"):
        load(write(tmp_path, raw))


def test_nan(tmp_path, raw):
    text = json.dumps(raw).replace('"gain_a": 0.000301', '"gain_a": NaN')
    assert "NaN" in text
    with pytest.raises(ParameterError, match="NaN"):
        load(write(tmp_path, text))


def test_inl_length(tmp_path, raw):
    raw["dtc"]["inl_s"] = raw["dtc"]["inl_s"][:511]
    with pytest.raises(ParameterError, match=r"dtc\.inl_s must hold 512"):
        load(write(tmp_path, raw))


def test_trim_length(tmp_path, raw):
    raw["pump"]["trim_current_a"].append(3e-4)
    with pytest.raises(ParameterError, match="trim_current_a must hold 8"):
        load(write(tmp_path, raw))


def test_short_band(tmp_path, raw):
    raw["vco"]["bands"][0]["freq_hz"].pop()
    with pytest.raises(ParameterError, match=r"bands\[0\]\.freq_hz must hold"):
        load(write(tmp_path, raw))


def test_repeated_band(tmp_path, raw):
    raw["vco"]["bands"][1]["band"] = raw["vco"]["bands"][0]["band"]
    with pytest.raises(ParameterError, match="given twice"):
        load(write(tmp_path, raw))


def test_unknown_source(tmp_path, raw):
    raw["source"] = "measured"
    with pytest.raises(ParameterError, match="schematic or extracted"):
        load(write(tmp_path, raw))


def test_blocks_command_fails_on_missing_key(tmp_path, raw):
    del raw["vco"]["qmax_c"]
    path = write(tmp_path, raw)
    result = subprocess.run([sys.executable, "-m", "model.blocks", path], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "missing key vco.qmax_c" in result.stderr
    assert "=" not in result.stdout


def test_blocks_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.blocks", str(tmp_path / "none.json")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
