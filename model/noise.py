# ============================================================================
# noise.py                output phase noise and jitter by source
# ============================================================================
"""Phase noise at the output, one-sided S_phi(f) in rad^2/Hz, by source.

Sources at the PFD are referred to reference phase and shaped by |H|^2,
the oscillator by |1 - H/N|^2.  Jitter is integrated over 10 kHz to 75 MHz.
Every figure is an estimate from device noise and sensitivities.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
BAND_LOW = 10e3
BAND_HIGH = 75e6
GRID_POINTS = 3000

# The LMS settles with a step of a quarter code, so g dithers by that much.
LMS_STEP_CODES = 0.25

SOURCES = ("pump", "resistor", "vco", "dtc_divider", "reference", "quantisation", "lms")


def frequency_grid(low=BAND_LOW, high=BAND_HIGH, points=GRID_POINTS):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(f, psd):
    """Trapezoidal integral of a PSD over its grid."""
    return float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(f)))


def rms_jitter(f, psd, f_out):
    """sigma_t = sqrt(integral S_phi df) / (2*pi*f_out)."""
    return math.sqrt(integrate(f, psd)) / (2 * math.pi * f_out)


def white_timing(sigma, fref):
    """Reference-phase PSD of white edge jitter sampled at fref."""
    return (2 * math.pi * fref) ** 2 * 2 * sigma ** 2 / fref


def reference_ssb(f, floor_dbc, at_1khz_dbc):
    """L(f) of the reference: the 1 kHz point falling 10 dB a decade onto the floor."""
    return 10 ** (at_1khz_dbc / 10) * (1e3 / f) + 10 ** (floor_dbc / 10)


def vco_ssb(f, params):
    """Hajimiri: L = (Grms^2*Si + Gdc^2*Kf/f) / (2*qmax^2*(2*pi*f)^2)."""
    vco = params["vco"]
    current = (vco["isf_rms"] ** 2 * vco["noise_white_a2_hz"]
               + vco["isf_dc"] ** 2 * vco["noise_flicker_a2"] / f)
    return current / (2 * vco["qmax_c"] ** 2 * (2 * math.pi * f) ** 2)


def output_psd(loop, params, f=None):
    """S_phi at the output of every source on grid f, as a dict of arrays."""
    f = frequency_grid() if f is None else f
    fref = loop.fref
    closed = np.abs(loop.closed_loop(f)) ** 2
    error = np.abs(loop.error(f)) ** 2
    pump = params["pump"]
    noise = params["noise"]
    r = loop.r

    # pump current, gated by the reset pulse
    duty = pump["reset_delay_s"] * fref
    corner = noise["cp_flicker_corner_hz"]
    current = noise["cp_white_a2_hz"] * duty * (1 + corner / f)
    psd = {"pump": current * (2 * math.pi / loop.kq) ** 2 * closed}

    # filter resistor, 4kTR through the C1, C2 divider
    s = 2j * math.pi * f
    divider = loop.c1 / (loop.c1 + loop.c2 + s * r * loop.c1 * loop.c2)
    vctrl = 4 * BOLTZMANN * noise["temp_k"] * r * np.abs(divider) ** 2
    psd["resistor"] = vctrl * (loop.kvco / f) ** 2 * error

    psd["vco"] = 2 * vco_ssb(f, params) * error

    edge = math.hypot(params["dtc"]["jitter_s"], params["divider"]["jitter_s"])
    psd["dtc_divider"] = np.full_like(f, white_timing(edge, fref)) * closed

    ref = 2 * reference_ssb(f, noise["ref_floor_dbc_hz"], noise["ref_1khz_dbc_hz"])
    psd["reference"] = ref * closed

    lsb = params["dtc"]["lsb_s"]
    psd["quantisation"] = np.full_like(f, white_timing(lsb / math.sqrt(12), fref)) * closed
    psd["lms"] = np.full_like(f, white_timing(LMS_STEP_CODES * lsb / math.sqrt(12), fref)) * closed
    return f, psd


def jitter_table(loop, params):
    """rms jitter in seconds by source, and the root sum of squares as total."""
    f, psd = output_psd(loop, params)
    f_out = loop.ratio * loop.fref
    table = {name: rms_jitter(f, psd[name], f_out) for name in SOURCES}
    table["total"] = math.sqrt(sum(value ** 2 for value in table.values()))
    return table


def plot(loop, params, path, run):
    """Output phase noise by source, L(f) in dBc/Hz, to a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f, psd = output_psd(loop, params)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = np.zeros_like(f)
    for name in SOURCES:
        total += psd[name]
        axes.semilogx(f, 10 * np.log10(psd[name] / 2), linewidth=1, label=name)
    axes.semilogx(f, 10 * np.log10(total / 2), "k", linewidth=1.6, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"phase noise by source, estimate: {run}", fontsize=9)
    axes.set_ylim(-180, -80)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
