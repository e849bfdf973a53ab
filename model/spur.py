# ============================================================================
# spur.py                 fractional spur from the DTC's INL
# ============================================================================
"""Fractional spur of a channel after the LMS has converged.

The timing error at the PFD for edge k is code_k*lsb + inl[code_k] - r_k*Tvco
with code_k = round(g*r_k).  Its spectrum over a whole number of accumulator
periods gives lines of amplitude a at offsets m*fref/L, and each line of
output phase is |H/N| * 2*pi*f_vco*a, so a sideband of
20*log10(pi*f_vco*a*|H/N|) dBc.
"""

import math

import numpy as np

ACCUMULATOR_BITS = 16
ACCUMULATOR_SIZE = 1 << ACCUMULATOR_BITS
DTC_CODES = 512


def fraction_word(alpha):
    """The accumulator's 16-bit increment for a fraction."""
    return int(round(alpha * ACCUMULATOR_SIZE)) % ACCUMULATOR_SIZE


def residues(word):
    """r_k over exactly one period of the accumulator."""
    if word == 0:
        return np.zeros(1)
    length = ACCUMULATOR_SIZE // math.gcd(word, ACCUMULATOR_SIZE)
    steps = (np.arange(length, dtype=np.int64) * word) % ACCUMULATOR_SIZE
    return steps / ACCUMULATOR_SIZE


def fitted_gain(lsb, inl, t_vco):
    """g in codes a period from a least-squares line over the codes in use."""
    inl = np.asarray(inl)
    gain = t_vco / lsb
    for _ in range(3):
        top = min(DTC_CODES - 1, int(math.ceil(gain)))
        codes = np.arange(top + 1)
        delay = codes * lsb + inl[: top + 1]
        slope = np.polyfit(codes, delay, 1)[0]
        gain = t_vco / slope
    return gain


def timing_error(r, gain, lsb, inl, t_vco):
    """Periodic timing error at the PFD, mean removed."""
    codes = np.clip(np.rint(gain * r), 0, DTC_CODES - 1).astype(int)
    error = codes * lsb + np.asarray(inl)[codes] - r * t_vco
    return error - np.mean(error)


def lines(error, fref):
    """Offsets (Hz) and peak amplitudes (s) of the lines of a periodic error."""
    length = len(error)
    if length < 2:
        return np.zeros(0), np.zeros(0)
    spectrum = np.fft.rfft(error)
    amplitude = 2 * np.abs(spectrum) / length
    if length % 2 == 0:
        amplitude[-1] /= 2
    offsets = np.arange(len(spectrum)) * fref / length
    return offsets[1:], amplitude[1:]


def sideband_dbc(amplitude, f_vco, weight=1.0):
    """20*log10(pi*f_vco*a*weight) for a timing line of amplitude a."""
    value = math.pi * f_vco * np.asarray(amplitude) * weight
    with np.errstate(divide="ignore"):
        return 20 * np.log10(value)


def worst_line(error, loop):
    """Largest sideband of a periodic error through |H/N|: (dBc, offset Hz)."""
    offsets, amplitude = lines(error, loop.fref)
    if not len(offsets):
        return -math.inf, 0.0
    weight = np.abs(loop.closed_loop(offsets)) / loop.ratio
    level = sideband_dbc(amplitude, loop.ratio * loop.fref, weight)
    index = int(np.argmax(level))
    return float(level[index]), float(offsets[index])


def channel_spur(alpha, loop, dtc, gain_error):
    """Worst sideband of a channel with g off the fitted gain by gain_error."""
    t_vco = 1.0 / (loop.ratio * loop.fref)
    r = residues(fraction_word(alpha))
    gain = fitted_gain(dtc["lsb_s"], dtc["inl_s"], t_vco) * (1 + gain_error)
    return worst_line(timing_error(r, gain, dtc["lsb_s"], dtc["inl_s"], t_vco), loop)
