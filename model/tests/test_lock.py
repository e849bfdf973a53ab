# ============================================================================
# test_lock.py            lock transient with offset loop and LMS
# ============================================================================
import pytest

from model import lock, spur
from model.loop import Loop

LOOP = Loop(271e-6, 160e6, 30.25, 6e3, 120e-12, 6e-12, 150e6)


def test_lock_cycles():
    window = lock.LOCK_WINDOW_S
    errors = [50e-12, 20e-12, 11e-12] + [0.0] * 40
    assert lock.lock_cycles(errors, 0.0) == 3
    assert lock.lock_cycles([0.0] * 40, 0.0) == 0
    assert lock.lock_cycles([0.0] * 40 + [2 * window], 0.0) is None
    assert lock.lock_cycles([5e-12 + 12e-12] + [5e-12] * 40, 5e-12) == 1


def fitted(params):
    return spur.fitted_gain(params["dtc"]["lsb_s"], params["dtc"]["inl_s"], 1 / (30.25 * 150e6))


@pytest.mark.parametrize("offset", [-0.25, -0.08, 0.08, 0.25])
def test_lms_moves_gain_toward_fit(typical, offset):
    target = fitted(typical)
    _, gain = lock.run(LOOP, typical, 0.25, target * (1 + offset), 0.0, 0.0)
    assert abs(gain - target) < 0.25 * abs(offset * target)


def test_lock_from_phase_error(typical):
    time = lock.lock_time(LOOP, typical, 0.25, fitted(typical), 1e-9, 0.0)
    assert time is not None and 0.2e-6 < time < 5e-6


def test_integer_channel_freezes_gain(typical):
    _, gain = lock.run(LOOP, typical, 0.0, 300.0, 50e-12, 0.0)
    assert gain == 300.0
