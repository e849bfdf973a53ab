# ============================================================================
# test_step.py            per-cycle step response
# ============================================================================
import json
import os

import pytest

from model import step
from model.tests.conftest import ROOT

SETUP = {
    "fref_hz": 150e6, "ratio": 30.25, "kvco_hz_per_v": 165e6, "gain_a": 301e-6,
    "r_ohm": 6000.0, "c1_f": 120e-12, "c2_f": 6e-12, "phase0_s": 50e-12, "cycles": 60,
}


def run(**changes):
    setup = dict(SETUP, **changes)
    return step.response(step.check(setup))


def test_zero_gain_keeps_error():
    errors = run(gain_a=0.0)
    assert errors == [50e-12] * 60


def test_settles_toward_zero():
    errors = run()
    assert errors[0] == 50e-12
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 10e-12
    assert all(abs(e) < 10e-12 for e in errors[30:])


def test_reversed_gain_diverges():
    errors = run(gain_a=-301e-6)
    assert abs(errors[-1]) > 10 * abs(errors[0])


def test_negative_start_mirrors():
    plus = run()
    minus = run(phase0_s=-50e-12)
    assert all(a == pytest.approx(-b) for a, b in zip(plus, minus))


def test_reference_step_moves_error_down():
    errors = run(phase0_s=0.0, ref_steps=[[10, 5e-12]])
    assert errors[9] == 0.0
    assert errors[10] == pytest.approx(-5e-12)
    assert errors[11] > errors[10]


def test_first_cycle_small_move():
    # the first charge lands on C2 and needs a cycle to reach the tank
    errors = run()
    assert 0 < errors[0] - errors[1] < 0.05 * errors[0]


def test_command_line(tmp_path, capsys):
    path = tmp_path / "step.json"
    path.write_text(json.dumps(SETUP))
    assert step.main([str(path)]) == 0
    errors = json.loads(capsys.readouterr().out)["errors_s"]
    assert len(errors) == 60 and errors[0] == 50e-12


@pytest.mark.parametrize("text, message", [
    (json.dumps({k: v for k, v in SETUP.items() if k != "c1_f"}), "missing key c1_f"),
    (json.dumps(dict(SETUP, cycles=2.5)), "cycles"),
    (json.dumps(dict(SETUP, r_ohm="6k")), "r_ohm"),
    (json.dumps(dict(SETUP, ref_steps=[[1]])), "ref_steps[0]"),
    ('{"fref_hz": 150e6,', "not valid JSON"),
    (json.dumps(SETUP).replace("150000000.0", "NaN"), "fref_hz must be a finite number"),
])
def test_command_line_rejects(tmp_path, capsys, text, message):
    path = tmp_path / "step.json"
    path.write_text(text)
    assert step.main([str(path)]) == 2
    assert message in capsys.readouterr().err


def test_missing_file(tmp_path, capsys):
    assert step.main([str(tmp_path / "none.json")]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_case_file(capsys):
    assert step.main([os.path.join(ROOT, "tests", "cases", "model_step_typ.json")]) == 0
    errors = json.loads(capsys.readouterr().out)["errors_s"]
    assert len(errors) == 50
    # reference 5 ps later from cycle 30
    assert errors[30] - errors[29] == pytest.approx(-5e-12, abs=1.5e-12)
    assert all(abs(e) < 10e-12 for e in errors[25:])
