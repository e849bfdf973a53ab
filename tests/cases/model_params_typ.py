# ============================================================================
# model_params_typ.py     typical model parameters from the datasheet
# ============================================================================
"""Writes model_params_typ.json beside this file.

Run as python3 tests/cases/model_params_typ.py.  The figures are typed in
from the datasheet's typical column, not simulated.  The band curves are
typed in from the vco bench's vco_curves.txt (signoff sim vco at
typ_1p20V_27C, schematic) for five of the 32 bands.  The INL table and the
noise figures are shapes built around the datasheet's figures.
"""

import json
import os

# ---- datasheet, typical ------------------------------------------------------
FREF = 150e6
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

# ---- vco bench, typ_1p20V_27C, schematic ---------------------------------------
# frequency in MHz by band
VCTRL_POINTS = (0.30, 0.41, 0.52, 0.63, 0.74, 0.85)
BAND_CURVES = {
    0:  (4216.892, 4234.429, 4251.381, 4270.161, 4287.875, 4302.730),
    8:  (4346.069, 4364.472, 4383.886, 4404.901, 4424.651, 4441.228),
    16: (4487.932, 4508.971, 4530.436, 4553.905, 4575.705, 4593.948),
    24: (4645.333, 4668.790, 4693.029, 4719.694, 4743.807, 4764.228),
    31: (4798.288, 4823.844, 4851.590, 4880.845, 4907.725, 4930.892),
}


def band_curves(curves):
    return [{"band": band, "vctrl_v": list(VCTRL_POINTS),
             "freq_hz": [round(f * 1e6, -3) for f in freqs]}
            for band, freqs in sorted(curves.items())]


def inl_table():
    """Smooth bow of INL_PEAK at the ends after a least-squares line."""
    return [round(6 * INL_PEAK * (x * x - x + 1 / 6), 16)
            for x in (code / 511 for code in range(512))]


def main():
    params = {
        "note": ("typed in from the datasheet's typical figures (typ_1p20V_27C, schematic) "
                 "by python3 tests/cases/model_params_typ.py, not a simulation; band curves "
                 "typed in from the vco bench (signoff sim vco, typ_1p20V_27C, schematic); "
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
            "bands": band_curves(BAND_CURVES),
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
