# ============================================================================
# test_ctrl_search.py     band search with targets at band edges
# ============================================================================

from bench import case
from ctrl_cases import Outcome, close_and_lock, judge_lock, new_bench
from loop_bench import REF_PERIOD_PS, SEARCH_VSTEP_V

SEARCH_CYCLES = 1024


# ---- band edges ---------------------------------------------------------------------
# Targets half a count either side of a band at the search voltage. At band
# 16 the search's first bit decides between 01111 and 10000, at bands 8 and
# 24 its second bit. Each band is one whose channel lies in 29.33 to 30.67.
def band_edge_case(name, corner, band, side):
    async def run(dut):
        outcome = Outcome(name)
        bench = new_bench(dut, corner)
        fref = 1e12 / REF_PERIOD_PS
        edge = bench.table.frequency(band, bench.vmid + SEARCH_VSTEP_V)
        n = edge / fref * (1 + side * 0.5 / SEARCH_CYCLES)
        outcome.figure(f"N {n:.6f}")
        await bench.cold_start(n)
        closed = await close_and_lock(bench, outcome, 20e-6)
        if closed is not None:
            await bench.run(1e-6)
            await judge_lock(bench, outcome, n, closed, settle=False)
        outcome.finish()

    globals()[name] = case(run, name)


band_edge_case("band_edge_below_16", "typ", 16, -1)
band_edge_case("band_edge_above_16", "typ", 16, +1)
band_edge_case("band_edge_below_24_slow", "slow", 24, -1)
band_edge_case("band_edge_above_8_fast", "fast", 8, +1)
