# ============================================================================
# test_band_search.py     band search, Kvco counts and trim
# ============================================================================
import pytest

from model import band_search
from model.vco import BandTable

FREF = 150e6
VMID = 0.575
STEP = 1.004
KVCO = 160e6


def table(rising=True):
    bands = []
    for band in range(32):
        index = band if rising else 31 - band
        base = 4.2e9 * STEP ** index
        volts = [0.30, 0.41, 0.52, 0.63, 0.74, 0.85]
        bands.append({"band": band, "vctrl_v": volts,
                      "freq_hz": [base + KVCO * (v - VMID) for v in volts]})
    return BandTable(bands, [0.30, 0.85])


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("band, share, chosen", [(10, 0.0, 10), (10, 0.3, 10), (10, 0.7, 11),
                                                 (20, 0.25, 20), (20, 0.75, 21)])
def test_search_keeps_nearer_band(rising, band, share, chosen):
    curves = table(rising)
    index = band if rising else 31 - band
    low = 4.2e9 * STEP ** index
    target = low * (1 + share * (STEP - 1))
    expected = chosen if rising else 31 - chosen
    if not rising:
        expected = band if chosen == band else band - 1
    assert band_search.search(curves, target, FREF, VMID) == expected


def test_kvco_from_counts():
    curves = table()
    resolution = band_search.SEARCH_MODULUS * FREF / band_search.KVCO_CYCLES / (2 * band_search.KVCO_STEP_V)
    exact = band_search.measure_kvco(curves, 16, FREF, VMID)
    assert exact == pytest.approx(KVCO, abs=resolution)
    assert band_search.measure_kvco(curves, 16, FREF, VMID, 1) == pytest.approx(exact + resolution)
    assert band_search.measure_kvco(curves, 16, FREF, VMID, -1) == pytest.approx(exact - resolution)


def test_count_is_whole_edges():
    assert band_search.count_edges(4.5e9, 1024, FREF, 30, phase=0.0) == 1024
    assert band_search.count_edges(4.5e9 * (1 - 1e-6), 1024, FREF, 30, phase=0.0) == 1023


def counts_at(kvco):
    return kvco * 2 * band_search.KVCO_STEP_V * band_search.KVCO_CYCLES / (band_search.SEARCH_MODULUS * FREF)


@pytest.mark.parametrize("kvco, code", [(150e6, 4), (200e6, 2), (110e6, 7), (165e6, 3), (75e6, 7), (400e6, 0)])
def test_trim_from_counts(kvco, code):
    assert band_search.choose_trim(round(counts_at(kvco))) == code


def test_trim_ignores_pump_current():
    # a pump at half its current keeps the trim that the counts give
    assert band_search.choose_trim(55) == 4
    assert band_search.choose_trim(56) == band_search.choose_trim(55)


def test_trim_falls_as_kvco_rises():
    codes = [band_search.choose_trim(delta) for delta in range(30, 100, 5)]
    assert codes == sorted(codes, reverse=True)
    assert codes[0] == 7 and codes[-1] == 0
