# ============================================================================
# band_search.py          band search, Kvco counts and pump trim
# ============================================================================
"""The sequencer's band search and Kvco measurement, by counting edges.

Both run with vctrl held at vmid and the divider at modulus 30.  A count is
the number of divided edges in a window of whole reference cycles, so it
carries an error of up to one edge, set by where the window starts.
"""

import math

SEARCH_CYCLES = 1024
KVCO_CYCLES = 8192
KVCO_STEP_V = 0.1
SEARCH_MODULUS = 30
BAND_BITS = 5
TRIM_REFERENCE = 4
KVCO_NOMINAL = 55                    # count difference at 150 MHz/V, as in the logic
SEARCH_OFFSET_V = 0.1                # band search at vmid + 0.1 V, as in the logic


def count_edges(f_osc, cycles, fref, modulus=SEARCH_MODULUS, phase=0.5):
    """Divided edges in a window of cycles reference periods."""
    return math.floor(f_osc * cycles / (fref * modulus) + phase)


def search(table, target, fref, vmid, cycles=SEARCH_CYCLES):
    """Binary search over 5 bits, then the nearer of the last two bands."""
    goal = target * cycles / (fref * SEARCH_MODULUS)
    rising = table.frequency(2 ** BAND_BITS - 1, vmid) > table.frequency(0, vmid)

    def count(band):
        return count_edges(table.frequency(band, vmid), cycles, fref)

    band = 0
    for bit in reversed(range(BAND_BITS)):
        trial = band | (1 << bit)
        if (count(trial) <= goal) == rising:
            band = trial
    # the search stops on one side of the target, band + 1 is on the other
    other = band + 1
    if other < 2 ** BAND_BITS and abs(count(other) - goal) < abs(count(band) - goal):
        band = other
    return band


def kvco_counts(table, band, fref, vmid, count_error=0, cycles=KVCO_CYCLES):
    """Divided-edge counts at vmid - 0.1 V and vmid + 0.1 V; count_error is added to the upper one."""
    low = count_edges(table.frequency(band, vmid - KVCO_STEP_V), cycles, fref)
    high = count_edges(table.frequency(band, vmid + KVCO_STEP_V), cycles, fref) + count_error
    return low, high


def measure_kvco(table, band, fref, vmid, count_error=0, cycles=KVCO_CYCLES):
    """Kvco from counts at vmid +- 0.1 V; count_error is added to the upper count."""
    low, high = kvco_counts(table, band, fref, vmid, count_error, cycles)
    return (high - low) * SEARCH_MODULUS * fref / cycles / (2 * KVCO_STEP_V)


def choose_trim(delta):
    """Pump trim from the count difference alone, as the sequencer picks it.

    The logic knows nothing of the pump's current: it takes the loop gain as
    (6 + trim) times the count difference and keeps the last code whose
    product stays under the midpoint to KVCO_NOMINAL counts (rtl/band_search.sv).
    """
    trim = 0
    for code in range(1, 8):
        if (2 * (6 + code) - 1) * delta < 20 * KVCO_NOMINAL:
            trim = code
    return trim
