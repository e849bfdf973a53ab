# ============================================================================
# model_params_corners.py slow and fast model parameters from typical
# ============================================================================
"""Writes model_params_slow.json and model_params_fast.json beside this file.

Run as python3 tests/cases/model_params_corners.py after the typical file.
Both files start from model_params_typ.json and are typed in, not simulated.

The band curves are typed in from the vco bench's vco_curves.txt at each
corner (signoff sim vco, schematic), for the same five bands as the typical
file.  The DTC takes the corner's LSB from the datasheet, and its INL bow is
scaled by the ratio of the corner's INL to the typical one.  The PFD takes
the corner's reset pulse.  The pump, filter, BBPD and noise figures stay
typical.
"""

import json
import os

from model_params_typ import band_curves

HERE = os.path.dirname(os.path.abspath(__file__))

# ---- datasheet columns and vco bench -------------------------------------------
# times in s, band frequencies in MHz at the typical file's vctrl points
TYPICAL_INL = 1.127e-12
CORNERS = {
    "slow": dict(
        name="slow_1p14V_125C", lsb=0.9641e-12, inl=2.048e-12, reset=239e-12,
        bands={
            0:  (4095.253, 4113.014, 4130.507, 4146.672, 4162.951, 4179.179),
            8:  (4229.099, 4248.333, 4267.788, 4286.110, 4304.612, 4321.853),
            16: (4376.955, 4398.156, 4419.810, 4441.017, 4461.564, 4480.412),
            24: (4542.277, 4565.297, 4589.745, 4614.139, 4637.221, 4658.101),
            31: (4702.040, 4727.355, 4754.274, 4782.062, 4807.538, 4830.121),
        }),
    "fast": dict(
        name="fast_1p26V_m40C", lsb=0.5522e-12, inl=0.877e-12, reset=164e-12,
        bands={
            0:  (4351.266, 4368.881, 4387.433, 4407.905, 4426.650, 4441.795),
            8:  (4476.027, 4495.910, 4516.660, 4539.296, 4559.785, 4576.163),
            16: (4613.726, 4636.237, 4659.360, 4684.880, 4707.128, 4725.827),
            24: (4766.416, 4792.166, 4818.895, 4846.828, 4871.858, 4893.045),
            31: (4914.229, 4942.924, 4972.503, 5004.151, 5031.849, 5055.549),
        }),
}


def derive(typical, corner):
    params = json.loads(json.dumps(typical))
    params["note"] = (
        f"typed in from the datasheet's {corner['name']} column (schematic), with band curves "
        f"typed in from the vco bench (signoff sim vco, {corner['name']}, schematic), over "
        "model_params_typ.json by python3 tests/cases/model_params_corners.py, not a simulation")
    params["corner"] = corner["name"]
    params["vco"]["bands"] = band_curves(corner["bands"])
    params["dtc"]["lsb_s"] = corner["lsb"]
    params["dtc"]["inl_s"] = [round(x * corner["inl"] / TYPICAL_INL, 16) for x in params["dtc"]["inl_s"]]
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
