# ============================================================================
# test_blocks.py          channel set and the blocks command
# ============================================================================
import math
import subprocess
import sys

from model import blocks
from model.tests.conftest import ROOT, TYPICAL

FREF = 150e6


def test_channel_set():
    ratios = blocks.channel_set(FREF, 310.0)
    assert blocks.CHANNEL_RATIO in ratios
    assert round(4.4e9 / FREF, 12) in ratios and round(4.6e9 / FREF, 12) in ratios
    assert any(0 < abs(r * FREF - 4.5e9) < 0.2e6 for r in ratios)
    near = [r for r in ratios if abs(310.0 * (r - 30) - round(310.0 * (r - 30))) < 0.01
            and r != 30.0]
    assert near
    assert all(4.4e9 - 1 <= r * FREF <= 4.6e9 + 1 for r in ratios)
    assert len(ratios) == len(set(ratios))


def test_command_output():
    result = subprocess.run([sys.executable, "-m", "model.blocks", TYPICAL], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("# model, typ_1p20V_27C")
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    for name in ("lock_time_us", "bandwidth_mhz", "peaking_db", "jitter_ps", "frac_spur_dbc"):
        assert math.isfinite(float(figures[name]))
    assert 0.5 < float(figures["bandwidth_mhz"]) < 5
    assert float(figures["frac_spur_dbc"]) < 0
