# ============================================================================
# loop.py                 open- and closed-loop phase transfer
# ============================================================================
"""Linear phase model of the type-II, third-order loop.

Phase is in radians at the PFD, so the detector and pump give Kq/(2*pi)
amperes a radian and the oscillator 2*pi*Kvco rad/s a volt.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

GRID_POINTS = 4000


@dataclass(frozen=True)
class Loop:
    kq: float       # pump charge gain, A
    kvco: float     # Hz/V
    ratio: float    # N
    r: float        # ohm
    c1: float       # F
    c2: float       # F
    fref: float     # Hz

    def impedance(self, s):
        """Z(s) = (R + 1/(s*C1)) || 1/(s*C2)."""
        branch = self.r + 1.0 / (s * self.c1)
        return branch / (1.0 + s * self.c2 * branch)

    def open_loop(self, f):
        """G(s) = Kq/(2*pi) * Z(s) * 2*pi*Kvco / (s*N)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.kq / (2 * np.pi) * self.impedance(s) * 2 * np.pi * self.kvco / (s * self.ratio)

    def closed_loop(self, f):
        """H(s) = N*G/(1+G), reference phase to output phase."""
        g = self.open_loop(f)
        return self.ratio * g / (1.0 + g)

    def error(self, f):
        """1/(1+G) = 1 - H/N, oscillator phase to output phase."""
        return 1.0 / (1.0 + self.open_loop(f))


# ---- figures -----------------------------------------------------------------
def _grid(loop):
    return np.logspace(3, math.log10(0.5 * loop.fref), GRID_POINTS)


def bandwidth(loop):
    """-3 dB frequency of |H|/N, above the peak."""
    f = _grid(loop)
    magnitude = np.abs(loop.closed_loop(f)) / loop.ratio
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if not len(below):
        raise ValueError("closed-loop gain never falls 3 dB below fref/2")
    index = below[0]
    return brentq(lambda x: abs(loop.closed_loop(x)) / loop.ratio - 1 / math.sqrt(2),
                  f[index - 1], f[index], xtol=1e-3)


def peaking(loop):
    """max |H|/|H(0)| in dB."""
    f = _grid(loop)
    magnitude = np.abs(loop.closed_loop(f)) / loop.ratio
    index = int(np.argmax(magnitude))
    low, high = f[max(index - 1, 0)], f[min(index + 1, len(f) - 1)]
    fine = np.linspace(low, high, 400)
    peak = max(float(np.max(np.abs(loop.closed_loop(fine)) / loop.ratio)), 1.0)
    return 20 * math.log10(peak)


def crossover(loop):
    """Frequency where |G| = 1."""
    f = _grid(loop)
    magnitude = np.abs(loop.open_loop(f))
    index = np.nonzero(magnitude < 1.0)[0][0]
    return brentq(lambda x: abs(loop.open_loop(x)) - 1.0, f[index - 1], f[index], xtol=1e-3)


def phase_margin(loop):
    """180 + arg G at crossover, degrees."""
    return 180.0 + math.degrees(np.angle(loop.open_loop(crossover(loop))))


def figures(loop):
    return {
        "bandwidth_hz": bandwidth(loop),
        "peaking_db": peaking(loop),
        "crossover_hz": crossover(loop),
        "phase_margin_deg": phase_margin(loop),
    }


# ---- command line ------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop")
    for name, text in (("icp", "pump charge gain, A"), ("kvco", "Hz/V"), ("ratio", "N"),
                       ("r", "ohm"), ("c1", "F"), ("c2", "F"), ("fref", "Hz")):
        parser.add_argument(f"--{name}", type=float, required=True, help=text)
    args = parser.parse_args(argv)
    values = vars(args)
    for name, value in values.items():
        bad = not math.isfinite(value) or value < 0 or (value == 0 and name != "c2")
        if bad:
            print(f"model.loop: --{name} must be a positive number, not {value}", file=sys.stderr)
            return 2
    loop = Loop(args.icp, args.kvco, args.ratio, args.r, args.c1, args.c2, args.fref)
    result = figures(loop)
    print(f"bandwidth_mhz = {result['bandwidth_hz'] / 1e6:.4f}")
    print(f"peaking_db = {result['peaking_db']:.4f}")
    print(f"phase_margin_deg = {result['phase_margin_deg']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
