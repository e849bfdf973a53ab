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
NOMINAL_PRODUCT = 220e-6 * 150e6     # Icp * Kvco, A*Hz/V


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


def measure_kvco(table, band, fref, vmid, count_error=0, cycles=KVCO_CYCLES):
    """Kvco from counts at vmid +- 0.1 V; count_error is added to the upper count."""
    low = count_edges(table.frequency(band, vmid - KVCO_STEP_V), cycles, fref)
    high = count_edges(table.frequency(band, vmid + KVCO_STEP_V), cycles, fref) + count_error
    return (high - low) * SEARCH_MODULUS * fref / cycles / (2 * KVCO_STEP_V)


def choose_trim(kvco, trim_currents):
    """Trim code whose DC current times Kvco is nearest 220 uA * 150 MHz/V."""
    return min(range(len(trim_currents)),
               key=lambda code: abs(trim_currents[code] * kvco - NOMINAL_PRODUCT))
