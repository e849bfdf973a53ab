# ============================================================================
# model_params_corners.py slow and fast model parameters from typical
# ============================================================================
"""Writes model_params_slow.json and model_params_fast.json beside this file.

Run as python3 tests/cases/model_params_corners.py after the typical file.
Both files are typed in from the datasheet's slow and fast columns and
scaled from model_params_typ.json, not simulated.

Each band keeps its shape.  Its frequencies are scaled by the ratio of the
corner's coverage centre to the typical one, and its swing about the
mid-window frequency by the ratio of the typical band-step-over-span figure
to the corner's, so the band step and the span move as the oscillator bench
saw them.  The DTC takes the corner's LSB, and its INL bow is scaled by the
ratio of the corner's INL to the typical one.  The PFD takes the corner's
reset pulse.  The pump, filter, BBPD and noise figures stay typical.
"""

import json
import os

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))

# ---- datasheet columns ---------------------------------------------------------
# coverage in Hz, band step over span, DTC LSB and INL in s, PFD reset pulse in s
TYPICAL = dict(name="typ_1p20V_27C",   low=4.182e9, high=4.859e9, ratio=0.232,
               lsb=0.7183e-12, inl=1.127e-12, reset=202e-12)
CORNERS = {
    "slow": dict(name="slow_1p14V_125C", low=4.064e9, high=4.772e9, ratio=0.222,
                 lsb=0.9641e-12, inl=2.048e-12, reset=239e-12),
    "fast": dict(name="fast_1p26V_m40C", low=4.312e9, high=4.950e9, ratio=0.265,
                 lsb=0.5522e-12, inl=0.877e-12, reset=164e-12),
}


def scale_band(band, centre, swing, vmid):
    f_mid = float(numpy.interp(vmid, band["vctrl_v"], band["freq_hz"]))
    scaled = [centre * (f_mid + swing * (f - f_mid)) for f in band["freq_hz"]]
    return {"band": band["band"], "vctrl_v": list(band["vctrl_v"]),
            "freq_hz": [round(f, -3) for f in scaled]}


def derive(typical, corner):
    params = json.loads(json.dumps(typical))
    centre = (corner["low"] + corner["high"]) / (TYPICAL["low"] + TYPICAL["high"])
    swing = TYPICAL["ratio"] / corner["ratio"]
    window = params["vco"]["window_v"]
    vmid = 0.5 * (window[0] + window[1])

    params["note"] = (
        f"typed in from the datasheet's {corner['name']} column (schematic) and scaled from "
        "model_params_typ.json by python3 tests/cases/model_params_corners.py, not a simulation")
    params["corner"] = corner["name"]
    params["vco"]["bands"] = [scale_band(band, centre, swing, vmid) for band in params["vco"]["bands"]]
    params["dtc"]["lsb_s"] = corner["lsb"]
    params["dtc"]["inl_s"] = [round(x * corner["inl"] / TYPICAL["inl"], 16) for x in params["dtc"]["inl_s"]]
    params["pump"]["reset_delay_s"] = corner["reset"]
    return params


def main():
    with open(os.path.join(HERE, "model_params_typ.json")) as handle:
        typical = json.load(handle)
    for key, corner in CORNERS.items():
        path = os.path.join(HERE, f"model_params_{key}.json")
        with open(path, "w") as handle:
            json.dump(derive(typical, corner), handle, indent=1)
            handle.write("\n")


if __name__ == "__main__":
    main()
