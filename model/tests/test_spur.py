# ============================================================================
# test_spur.py            spur lines from known periodic errors
# ============================================================================
import math

import numpy as np
import pytest

from model import spur
from model.blocks import worst_bandwidth

FREF = 150e6
F_VCO = 4.5e9


class FlatLoop:
    """Closed loop of gain N at every offset."""
    fref = FREF
    ratio = 30.0

    def closed_loop(self, f):
        return np.full(np.shape(f), self.ratio, dtype=complex)


def sine(amplitude, line, length=600):
    k = np.arange(length)
    return amplitude * np.sin(2 * np.pi * line * k / length + 0.3)


def test_sine_amplitude_and_offset():
    offsets, amplitude = spur.lines(sine(0.5e-12, 7), FREF)
    index = int(np.argmax(amplitude))
    assert offsets[index] == pytest.approx(7 * FREF / 600)
    assert amplitude[index] == pytest.approx(0.5e-12, rel=1e-9)


def test_sideband_level():
    level, offset = spur.worst_line(sine(0.5e-12, 7), FlatLoop())
    expected = 20 * math.log10(math.pi * 30 * FREF * 0.5e-12)
    assert level == pytest.approx(expected, abs=1e-6)
    assert level == pytest.approx(-43.03, abs=0.02)


def test_double_amplitude_is_six_db():
    small, _ = spur.worst_line(sine(0.3e-12, 11), FlatLoop())
    large, _ = spur.worst_line(sine(0.6e-12, 11), FlatLoop())
    assert large - small == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.4e-12, 0.2e-12), (0.2e-12, 0.4e-12)])
def test_worst_line_either_order(first, second):
    error = sine(first, 5) + sine(second, 40)
    level, offset = spur.worst_line(error, FlatLoop())
    line = 5 if first > second else 40
    assert offset == pytest.approx(line * FREF / 600)
    assert level == pytest.approx(20 * math.log10(math.pi * 30 * FREF * max(first, second)), abs=1e-6)


def test_loop_weight_applies():
    class HalfLoop(FlatLoop):
        def closed_loop(self, f):
            return np.full(np.shape(f), self.ratio / 2, dtype=complex)
    flat, _ = spur.worst_line(sine(0.5e-12, 3), FlatLoop())
    half, _ = spur.worst_line(sine(0.5e-12, 3), HalfLoop())
    assert flat - half == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_residue_period():
    r = spur.residues(spur.fraction_word(0.25))
    assert list(r) == [0.0, 0.25, 0.5, 0.75]
    assert len(spur.residues(1)) == spur.ACCUMULATOR_SIZE


def test_gain_error_line():
    # g off by e leaves a sawtooth e*Tvco*r, whose fundamental is e*Tvco/pi
    t_vco = 1 / F_VCO
    lsb = t_vco / 300
    inl = np.zeros(512)
    r = spur.residues(spur.fraction_word(1 / 64))
    error = spur.timing_error(r, 300 * 1.02, lsb, inl, t_vco)
    offsets, amplitude = spur.lines(error, FREF)
    assert offsets[0] == pytest.approx(FREF / 64)
    assert amplitude[0] == pytest.approx(0.02 * t_vco / math.pi, rel=0.03)


def test_fitted_gain_ignores_pure_offset():
    t_vco = 1 / F_VCO
    lsb = 0.7e-12
    assert spur.fitted_gain(lsb, np.full(512, 3e-12), t_vco) == pytest.approx(t_vco / lsb)


@pytest.mark.parametrize("values", [[1.2e6, 2.0e6], [2.0e6, 1.2e6]])
def test_worst_bandwidth_either_order(values):
    assert worst_bandwidth(values) == 2.0e6


@pytest.mark.parametrize("values", [[0.9e6, 1.9e6], [1.9e6, 0.9e6]])
def test_worst_bandwidth_low_side(values):
    assert worst_bandwidth(values) == 0.9e6
