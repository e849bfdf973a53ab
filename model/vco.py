# ============================================================================
# vco.py                  oscillator tuning curves from measured bands
# ============================================================================
"""Frequency against band and vctrl, a quadratic a band."""

import numpy as np

from .params import BAND_CODES, ParameterError

FIT_POINTS = 12


class BandTable:
    """f(band, v) = c0 + c1*v + c2*v^2 for all 32 bands.

    Measured bands are fitted directly.  A band between two measured ones is
    interpolated in log frequency, and one outside them extrapolated from
    the two nearest, then fitted over the control window.
    """

    def __init__(self, bands, window):
        self.window = (float(window[0]), float(window[1]))
        fits = {}
        for entry in bands:
            fits[entry["band"]] = np.polyfit(entry["vctrl_v"], entry["freq_hz"], 2)
        if not fits:
            raise ParameterError("no measured oscillator band")
        measured = sorted(fits)
        grid = np.linspace(self.window[0], self.window[1], FIT_POINTS)
        self.coefficients = []
        for band in range(BAND_CODES):
            if band in fits:
                poly = fits[band]
            elif len(measured) == 1:
                poly = fits[measured[0]]
            else:
                below = [b for b in measured if b < band]
                above = [b for b in measured if b > band]
                if below and above:
                    low, high = below[-1], above[0]
                elif above:
                    low, high = above[0], above[1]
                else:
                    low, high = below[-2], below[-1]
                weight = (band - low) / (high - low)
                log_f = ((1 - weight) * np.log(np.polyval(fits[low], grid))
                         + weight * np.log(np.polyval(fits[high], grid)))
                poly = np.polyfit(grid, np.exp(log_f), 2)
            c2, c1, c0 = (float(x) for x in poly)
            self.coefficients.append((c0, c1, c2))

    def frequency(self, band, vctrl):
        c0, c1, c2 = self.coefficients[band]
        return c0 + (c1 + c2 * vctrl) * vctrl

    def gain(self, band, vctrl):
        """Kvco = df/dv in Hz/V."""
        c0, c1, c2 = self.coefficients[band]
        return c1 + 2.0 * c2 * vctrl

    def lock_point(self, band, target):
        """vctrl where band runs at target, the root nearest mid-window."""
        c0, c1, c2 = self.coefficients[band]
        middle = 0.5 * (self.window[0] + self.window[1])
        if abs(c2) < 1e-30:
            return (target - c0) / c1
        roots = np.roots([c2, c1, c0 - target])
        roots = [r.real for r in roots if abs(r.imag) < 1e-12]
        if not roots:
            return None
        return min(roots, key=lambda r: abs(r - middle))
