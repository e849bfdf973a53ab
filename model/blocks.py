# ============================================================================
# blocks.py               loop figures of the model over the channel set
# ============================================================================
"""Lock time, bandwidth, peaking, jitter and fractional spur of one corner.

Every channel goes through band search and the Kvco counts first, and the
pump trim follows from the counted Kvco, as the sequencer does it.  Each
figure is the worst over the channel set.
"""

import argparse
import math
import sys

from . import band_search, lock, noise, spur
from .loop import Loop, bandwidth, peaking
from .params import ParameterError, load
from .vco import BandTable

F_LOW = 4.4e9
F_HIGH = 4.6e9
GRID_STEP = 1e6
NEAR_STEP = 0.1e6
NEAR_SPAN = 2e6
RATIO_MIN = 29 + 1 / 3
RATIO_MAX = 30 + 2 / 3
CHANNEL_RATIO = 30.0037
GAIN_NEAR_OFFSETS = (-0.004, 0.004)
GAIN_NEAR_MULTIPLES = (1, 2, 3, 5, 10, 31, 62)
BANDWIDTH_TARGET = 1.5e6

# The logic presets g for a 0.70 ps LSB at 4.5 GHz.
LSB_PRESET = 0.70e-12
GAIN_PRESET = 1 / (4.5e9 * LSB_PRESET)

# Channels whose fraction lies within this of an integer are near-integer.
NEAR_INTEGER = 0.05

# First PFD error after release on a reference edge, as a share of Tref.
FIRST_ERROR_PERIODS = 0.9
COUNT_ERRORS = (-1, 0, 1)


# ---- channel set ---------------------------------------------------------------
def channel_set(fref, gain):
    """Divide ratios: the 1 MHz grid, near-integer channels, N = 30.0037 and g*alpha near an integer."""
    ratios = set()
    steps = int(round((F_HIGH - F_LOW) / GRID_STEP))
    for index in range(steps + 1):
        ratios.add(round((F_LOW + index * GRID_STEP) / fref, 12))

    lowest = math.ceil(F_LOW / fref)
    highest = math.floor(F_HIGH / fref)
    near = int(round(NEAR_SPAN / NEAR_STEP))
    for multiple in range(lowest, highest + 1):
        for index in range(-near, near + 1):
            ratios.add(round(multiple + index * NEAR_STEP / fref, 12))

    ratios.add(CHANNEL_RATIO)
    for multiple in GAIN_NEAR_MULTIPLES:
        for offset in GAIN_NEAR_OFFSETS:
            alpha = (multiple + offset) / gain
            if 0 < alpha < 1:
                ratios.add(round(30 + alpha, 12))
    slack = 1e-9
    return sorted(ratio for ratio in ratios
                  if RATIO_MIN - slack <= ratio <= RATIO_MAX + slack
                  and F_LOW * (1 - slack) <= ratio * fref <= F_HIGH * (1 + slack))


def worst_bandwidth(values, target=BANDWIDTH_TARGET):
    """The bandwidth farthest from the target, in ratio."""
    return max(values, key=lambda value: abs(math.log(value / target)))


# ---- one channel -----------------------------------------------------------------
class Channel:
    def __init__(self, ratio, params, table):
        fref = params["fref_hz"]
        window = params["vco"]["window_v"]
        self.ratio = ratio
        self.target = ratio * fref
        self.vmid = 0.5 * (window[0] + window[1])
        search_v = self.vmid + band_search.SEARCH_OFFSET_V
        self.band = band_search.search(table, self.target, fref, search_v)
        self.frequency_error = table.frequency(self.band, search_v) - self.target
        self.vlock = table.lock_point(self.band, self.target)
        if self.vlock is None:
            raise ParameterError(f"band {self.band} never reaches {self.target / 1e9:.4f} GHz")
        self.kvco = table.gain(self.band, self.vlock)
        trims = params["pump"]["trim_current_a"]
        self.loops = {}
        for count_error in COUNT_ERRORS:
            low, high = band_search.kvco_counts(table, self.band, fref, self.vmid, count_error)
            trim = band_search.choose_trim(high - low)
            kq = params["pump"]["gain_a"] * trims[trim] / trims[band_search.TRIM_REFERENCE]
            filt = params["filter"]
            self.loops[count_error] = Loop(kq, self.kvco, ratio, filt["r_ohm"], filt["c1_f"],
                                           filt["c2_f"], fref)

    @property
    def loop(self):
        return self.loops[0]


# ---- figures -------------------------------------------------------------------------
def evaluate(params):
    fref = params["fref_hz"]
    table = BandTable(params["vco"]["bands"], params["vco"]["window_v"])
    dtc = params["dtc"]
    gain = spur.fitted_gain(dtc["lsb_s"], dtc["inl_s"], 1 / (30 * fref))
    channels = [Channel(ratio, params, table) for ratio in channel_set(fref, gain)]

    # bandwidth and peaking, every count error
    widths, peaks = [], []
    for channel in channels:
        for loop in channel.loops.values():
            widths.append(bandwidth(loop))
            peaks.append(peaking(loop))

    # jitter with the trim of an exact count
    jitters = [noise.jitter_table(channel.loop, params) for channel in channels]
    worst_jitter = max(jitters, key=lambda table: table["total"])

    # fractional spur, gain left either way by the last LMS step
    spurs = []
    for channel in channels:
        t_vco = 1 / channel.target
        residual = noise.LMS_STEP_CODES / spur.fitted_gain(dtc["lsb_s"], dtc["inl_s"], t_vco)
        alpha = channel.ratio - math.floor(channel.ratio)
        for sign in (-1, 1):
            level, offset = spur.channel_spur(alpha, channel.loop, dtc, sign * residual)
            spurs.append((level, offset, channel.ratio))
    worst_spur = max(spurs)

    # lock time: worst phase, frequency and gain errors together
    frequency_error = max(abs(channel.frequency_error) for channel in channels)
    picks = {
        min(channels, key=lambda c: c.ratio),
        max(channels, key=lambda c: c.ratio),
        max(channels, key=lambda c: abs(c.frequency_error)),
        min(channels, key=lambda c: abs(c.ratio - CHANNEL_RATIO)),
    }
    times = []
    for channel in sorted(picks, key=lambda c: c.ratio):
        alpha = channel.ratio - math.floor(channel.ratio)
        for phase_sign in (-1, 1):
            for frequency_sign in (-1, 1):
                time = lock.lock_time(channel.loop, params, alpha, GAIN_PRESET,
                                      phase_sign * FIRST_ERROR_PERIODS / fref,
                                      frequency_sign * frequency_error)
                times.append((math.inf if time is None else time, channel.ratio))
    worst_lock = max(times)
    plain = [entry for entry in times if NEAR_INTEGER <= entry[1] % 1 <= 1 - NEAR_INTEGER]
    worst_plain = max(plain) if plain else None

    return {
        "channels": channels,
        "lock": worst_lock,
        "lock_plain": worst_plain,
        "bandwidth": worst_bandwidth(widths),
        "bandwidth_range": (min(widths), max(widths)),
        "peaking": max(peaks),
        "jitter": worst_jitter,
        "spur": worst_spur,
        "frequency_error": frequency_error,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.blocks")
    parser.add_argument("params", help="parameter file (JSON)")
    parser.add_argument("--plot", help="phase-noise plot of the worst channel (PNG)")
    parser.add_argument("--run", default="", help="the run that measured the parameters, for the plot's title")
    args = parser.parse_args(argv)
    try:
        params = load(args.params)
        result = evaluate(params)
    except ParameterError as error:
        print(f"model.blocks: {error}", file=sys.stderr)
        return 2

    corner = params["corner"]
    lock_time, lock_ratio = result["lock"]
    jitter = result["jitter"]
    level, offset, spur_ratio = result["spur"]
    print(f"# model, {corner}")
    print(f"# parameters from the {params['source']} block benches, {len(result['channels'])} channels")
    print(f"# lock time worst at N = {lock_ratio:.6f}, first error {FIRST_ERROR_PERIODS:.1f} Tref, "
          f"frequency error {result['frequency_error'] / 1e6:.2f} MHz")
    print(f"# jitter by source (ps): " + ", ".join(
        f"{name} {jitter[name] * 1e12:.3f}" for name in noise.SOURCES))
    print(f"# reference at {params['noise']['ref_floor_dbc_hz']:.0f} dBc/Hz floor and "
          f"{params['noise']['ref_1khz_dbc_hz']:.0f} dBc/Hz at 1 kHz")
    print(f"# worst fractional spur at N = {spur_ratio:.6f}, offset {offset / 1e3:.1f} kHz")
    if result["lock_plain"] is not None:
        plain_time, plain_ratio = result["lock_plain"]
        text = "not held" if math.isinf(plain_time) else f"{plain_time * 1e6:.3f} us"
        print(f"# lock time away from near-integer channels: {text} at N = {plain_ratio:.6f}")
    if math.isinf(lock_time):
        print("# lock never held within 10 ps over the run; lock_time_us is the run length")
        lock_time = lock.RUN_CYCLES / params["fref_hz"]
    print(f"lock_time_us = {lock_time * 1e6:.3f}")
    print(f"bandwidth_mhz = {result['bandwidth'] / 1e6:.4f}")
    print(f"bandwidth_min_mhz = {result['bandwidth_range'][0] / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {result['bandwidth_range'][1] / 1e6:.4f}")
    print(f"peaking_db = {result['peaking']:.4f}")
    print(f"jitter_ps = {jitter['total'] * 1e12:.4f}")
    print(f"frac_spur_dbc = {level:.2f}")

    if args.plot:
        worst = max(result["channels"], key=lambda c: noise.jitter_table(c.loop, params)["total"])
        noise.plot(worst.loop, params, args.plot,
                   f"model, {corner}, N = {worst.ratio:.4f}" + (f", {args.run}" if args.run else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
