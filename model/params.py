# ============================================================================
# params.py               parameter file of the block benches
# ============================================================================
"""Loads and checks the parameter file that the blocks bench writes."""

import json
import math

INL_CODES = 512
TRIM_CODES = 8
BAND_CODES = 32
MIN_BAND_POINTS = 5


class ParameterError(ValueError):
    """A missing, garbled or inconsistent parameter file."""


# ---- schema ----------------------------------------------------------------
# kind: "text", "number", "positive", ("list", length or None, min length)
SCHEMA = {
    "corner": "text",
    "source": "text",
    "fref_hz": "positive",
    "filter": {
        "r_ohm": "positive",
        "c1_f": "positive",
        "c2_f": "nonnegative",
    },
    "pump": {
        "trim_current_a": ("list", TRIM_CODES, None),
        "gain_a": "positive",
        "offset_c": "number",
        "vctrl_v": ("list", None, 2),
        "up_a": ("list", None, 2),
        "dn_a": ("list", None, 2),
        "reset_delay_s": "positive",
    },
    "vco": {
        "bands": "bands",
        "window_v": ("list", 2, None),
        "isf_rms": "positive",
        "isf_dc": "nonnegative",
        "qmax_c": "positive",
        "noise_white_a2_hz": "nonnegative",
        "noise_flicker_a2": "nonnegative",
    },
    "dtc": {
        "lsb_s": "positive",
        "inl_s": ("list", INL_CODES, None),
        "jitter_s": "nonnegative",
    },
    "bbpd": {
        "offset_s": "number",
        "window_s": "nonnegative",
        "trim_step_s": "positive",
        "latency_s": "nonnegative",
    },
    "divider": {
        "jitter_s": "nonnegative",
    },
    "noise": {
        "temp_k": "positive",
        "cp_white_a2_hz": "nonnegative",
        "cp_flicker_corner_hz": "nonnegative",
        "ref_floor_dbc_hz": "number",
        "ref_1khz_dbc_hz": "number",
    },
}


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} must be a number, not {json.dumps(value)}")
    if not math.isfinite(value):
        raise ParameterError(f"{where} is not finite ({value})")
    return float(value)


def _numbers(value, where, length, least):
    if not isinstance(value, list):
        raise ParameterError(f"{where} must be a list of numbers")
    if length is not None and len(value) != length:
        raise ParameterError(f"{where} must hold {length} numbers, not {len(value)}")
    if least is not None and len(value) < least:
        raise ParameterError(f"{where} must hold at least {least} numbers, not {len(value)}")
    return [_number(item, f"{where}[{index}]") for index, item in enumerate(value)]


def _bands(value, where):
    if not isinstance(value, list) or not value:
        raise ParameterError(f"{where} must be a non-empty list of bands")
    bands = {}
    for index, entry in enumerate(value):
        place = f"{where}[{index}]"
        if not isinstance(entry, dict):
            raise ParameterError(f"{place} must be an object")
        for key in ("band", "vctrl_v", "freq_hz"):
            if key not in entry:
                raise ParameterError(f"{place} has no key {key}")
        band = entry["band"]
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BAND_CODES:
            raise ParameterError(f"{place}.band must be an integer 0 to {BAND_CODES - 1}")
        if band in bands:
            raise ParameterError(f"{place}: band {band} is given twice")
        vctrl = _numbers(entry["vctrl_v"], f"{place}.vctrl_v", None, MIN_BAND_POINTS)
        freq = _numbers(entry["freq_hz"], f"{place}.freq_hz", len(vctrl), None)
        if any(b <= a for a, b in zip(vctrl, vctrl[1:])):
            raise ParameterError(f"{place}.vctrl_v must rise")
        if any(f <= 0 for f in freq):
            raise ParameterError(f"{place}.freq_hz must be positive")
        bands[band] = {"band": band, "vctrl_v": vctrl, "freq_hz": freq}
    return [bands[band] for band in sorted(bands)]


def _check(node, schema, where):
    if not isinstance(node, dict):
        raise ParameterError(f"{where or 'the file'} must be an object")
    out = {}
    for key, kind in schema.items():
        place = f"{where}.{key}" if where else key
        if key not in node:
            raise ParameterError(f"missing key {place}")
        value = node[key]
        if isinstance(kind, dict):
            out[key] = _check(value, kind, place)
        elif kind == "text":
            if not isinstance(value, str) or not value:
                raise ParameterError(f"{place} must be a non-empty string")
            out[key] = value
        elif kind == "bands":
            out[key] = _bands(value, place)
        elif isinstance(kind, tuple):
            out[key] = _numbers(value, place, kind[1], kind[2])
        else:
            number = _number(value, place)
            if kind == "positive" and number <= 0:
                raise ParameterError(f"{place} must be positive, not {number}")
            if kind == "nonnegative" and number < 0:
                raise ParameterError(f"{place} must not be negative, not {number}")
            out[key] = number
    return out


# ---- cross checks ----------------------------------------------------------
def _consistent(params):
    pump = params["pump"]
    for key in ("up_a", "dn_a"):
        if len(pump[key]) != len(pump["vctrl_v"]):
            raise ParameterError(f"pump.{key} must be as long as pump.vctrl_v")
    if any(current <= 0 for current in pump["trim_current_a"]):
        raise ParameterError("pump.trim_current_a must be positive")
    low, high = params["vco"]["window_v"]
    if high <= low:
        raise ParameterError("vco.window_v must rise")
    if params["source"] not in ("schematic", "extracted"):
        raise ParameterError(f"source must be schematic or extracted, not {params['source']}")


def check(data):
    """Checked copy of a parameter tree, every number a float."""
    params = _check(data, SCHEMA, "")
    _consistent(params)
    return params


def load(path):
    """Parameter file at path, checked."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"cannot read parameter file {path}: {error.strerror}") from None
    try:
        data = json.loads(text, parse_constant=_reject_constant)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not valid JSON: {error}") from None
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
    try:
        return check(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def _reject_constant(name):
    raise ParameterError(f"{name} is not a number")
