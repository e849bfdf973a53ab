# ============================================================================
# test_loop.py            loop transfer against closed forms
# ============================================================================
import math

import pytest

from model import loop as loop_module
from model.loop import Loop, bandwidth, figures, peaking


def second_order(zeta, fn, ratio=30.0, c1=120e-12):
    """Type-II loop with C2 = 0 for a chosen zeta and natural frequency."""
    wn = 2 * math.pi * fn
    product = wn ** 2 * ratio * c1          # Kq*Kvco
    r = 2 * zeta * wn * ratio / product
    kvco = 150e6
    return Loop(product / kvco, kvco, ratio, r, c1, 0.0, 150e6)


def closed_bandwidth(zeta, fn):
    a = 1 + 2 * zeta ** 2
    return fn * math.sqrt(a + math.sqrt(a * a + 1))


def closed_peaking(zeta):
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    gain = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    return 10 * math.log10(gain)


@pytest.mark.parametrize("zeta, fn", [(0.5, 0.6e6), (0.707, 0.8e6), (1.2, 0.4e6)])
def test_second_order_closed_forms(zeta, fn):
    loop = second_order(zeta, fn)
    assert bandwidth(loop) == pytest.approx(closed_bandwidth(zeta, fn), rel=1e-3)
    assert peaking(loop) == pytest.approx(closed_peaking(zeta), abs=2e-3)


def test_bandwidth_follows_loop_gain():
    base = Loop(220e-6, 150e6, 30, 6e3, 120e-12, 6e-12, 150e6)
    doubled = Loop(440e-6, 150e6, 30, 6e3, 120e-12, 6e-12, 150e6)
    assert bandwidth(doubled) > 1.6 * bandwidth(base)


def test_plan_operating_point():
    result = figures(Loop(220e-6, 150e6, 30, 6e3, 120e-12, 6e-12, 150e6))
    assert result["bandwidth_hz"] == pytest.approx(1.5e6, rel=0.03)
    assert result["peaking_db"] == pytest.approx(1.35, abs=0.05)
    assert result["crossover_hz"] == pytest.approx(1.0e6, rel=0.03)
    assert result["phase_margin_deg"] == pytest.approx(65, abs=1)


def test_command_line(capsys):
    code = loop_module.main(["--icp", "220e-6", "--kvco", "150e6", "--ratio", "30", "--r", "6e3",
                             "--c1", "120e-12", "--c2", "6e-12", "--fref", "150e6"])
    out = capsys.readouterr().out.splitlines()
    assert code == 0
    assert [line.split(" = ")[0] for line in out] == ["bandwidth_mhz", "peaking_db", "phase_margin_deg"]
    assert float(out[0].split(" = ")[1]) == pytest.approx(1.48, abs=0.02)


def test_command_line_rejects_bad_value(capsys):
    code = loop_module.main(["--icp", "-1", "--kvco", "150e6", "--ratio", "30", "--r", "6e3",
                             "--c1", "120e-12", "--c2", "6e-12", "--fref", "150e6"])
    assert code == 2
    assert "--icp" in capsys.readouterr().err
