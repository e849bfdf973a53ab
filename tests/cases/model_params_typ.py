# ============================================================================
# model_params_typ.py     typical model parameters from the datasheet
# ============================================================================
"""Writes model_params_typ.json beside this file.

Run as python3 tests/cases/model_params_typ.py.  The figures are typed in
from the datasheet's typical column, not simulated.  The band curves, the
INL table and the noise figures are shapes built around those figures.
"""

import json
import math
import os

# ---- datasheet, typical ------------------------------------------------------
FREF = 150e6
F_LOWEST = 4.182e9          # band 0 at 0.30 V
F_HIGHEST = 4.859e9         # band 31 at 0.85 V
KVCO_LOCK = 165e6           # loop bench, at the lock point
ICP_TRIM4 = 223.1e-6        # mean of up 223.4 and down 222.8 uA
CHARGE_GAIN = 0.301e-15 / 1e-12
LOCK_OFFSET = 7.11e-12      # loop rests late, so charge leaves at zero error
RESET_DELAY = 202e-12
LSB = 0.7183e-12
INL_PEAK = 1.127e-12

# ---- plan estimates where no bench figure exists -------------------------------
DTC_JITTER = 0.8e-12
DIVIDER_JITTER = 0.3e-12
BBPD_OFFSET = 2e-12
BBPD_WINDOW = 1e-12
BBPD_TRIM_STEP = 24e-12 / 64
BBPD_LATENCY = 2e-9

WINDOW = (0.30, 0.85)
MEASURED_BANDS = (0, 8, 16, 24, 31)


def band_curve(band):
    """Tank frequency against vctrl, rising 2.0 % over the window."""
    slope, bow = 0.04404, 0.01335
    span = 1 + slope * 0.55 - bow * 0.55 ** 2
    step = (F_HIGHEST / F_LOWEST / span) ** (1 / 31)
    points = [WINDOW[0] + 0.11 * i for i in range(6)]
    freqs = [F_LOWEST * step ** band * (1 + slope * (v - 0.3) - bow * (v - 0.3) ** 2)
             for v in points]
    return {"band": band, "vctrl_v": [round(v, 3) for v in points],
            "freq_hz": [round(f, -3) for f in freqs]}


def inl_table():
    """Smooth bow of INL_PEAK at the ends after a least-squares line."""
    return [round(6 * INL_PEAK * (x * x - x + 1 / 6), 16)
            for x in (code / 511 for code in range(512))]


def main():
    params = {
        "note": ("typed in from the datasheet's typical figures (typ_1p20V_27C, schematic) "
                 "by python3 tests/cases/model_params_typ.py, not a simulation; band curves, "
                 "INL bow, oscillator and pump noise and BBPD figures are shapes and plan "
                 "estimates built around them"),
        "corner": "typ_1p20V_27C",
        "source": "schematic",
        "fref_hz": FREF,
        "filter": {"r_ohm": 6000.0, "c1_f": 120e-12, "c2_f": 6e-12},
        "pump": {
            "trim_current_a": [round(ICP_TRIM4 * (0.6 + 0.1 * code), 10) for code in range(8)],
            "gain_a": CHARGE_GAIN,
            "offset_c": -CHARGE_GAIN * LOCK_OFFSET,
            "vctrl_v": [0.30, 0.575, 0.85],
            "up_a": [225.4e-6, 223.4e-6, 220.4e-6],
            "dn_a": [220.0e-6, 222.8e-6, 224.6e-6],
            "reset_delay_s": RESET_DELAY,
        },
        "vco": {
            "bands": [band_curve(band) for band in MEASURED_BANDS],
            "window_v": list(WINDOW),
            "isf_rms": 0.5,
            "isf_dc": 0.1,
            "qmax_c": 1.5e-12,
            "noise_white_a2_hz": 1.5e-22,
            "noise_flicker_a2": 1.5e-17,
        },
        "dtc": {"lsb_s": LSB, "inl_s": inl_table(), "jitter_s": DTC_JITTER},
        "bbpd": {"offset_s": BBPD_OFFSET, "window_s": BBPD_WINDOW,
                 "trim_step_s": BBPD_TRIM_STEP, "latency_s": BBPD_LATENCY},
        "divider": {"jitter_s": DIVIDER_JITTER},
        "noise": {"temp_k": 300.15, "cp_white_a2_hz": 1e-22, "cp_flicker_corner_hz": 1e6,
                  "ref_floor_dbc_hz": -150.0, "ref_1khz_dbc_hz": -130.0},
    }
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "model_params_typ.json")
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    main()
