# ============================================================================
# test_ctrl_hold.py       lock held with the flop's own trim step
# ============================================================================

from bench import case
from ctrl_cases import LOCKED, Outcome, close_and_lock, judge_lock, new_bench

CHANNEL = 29.7               # 4.455 GHz
HOLD_S = 500e-6              # in lock, after the lock flag
EDGE_JITTER_S = 0.5e-12      # rms, white, on every DTC edge

# The flop's offset at trim 32, trim step a code and latency at each corner,
# typed in from the datasheet ("chargeramp-synth: 4.4 to 4.6 GHz fractional-N
# PLL", section 3.6, blocks bench on the schematic). The parameter files give
# 2 ps, 0.375 ps and 2 ns at every corner.
TRIM_STEP_S = {"typ": 0.681e-12, "slow": 1.046e-12, "fast": 0.401e-12}
OFFSET_S = {"typ": 3.14e-12, "slow": 4.94e-12, "fast": 2.77e-12}
LATENCY_S = {"typ": 506e-12, "slow": 733e-12, "fast": 363e-12}


# ---- lock held for 500 us ----------------------------------------------------------
# The edge jitter is the DTC's alone (the divider's is zero here) and the
# flop has no metastable window, so its decision is set by the phase error,
# the trim and the jitter only. A quiet flop sees each step of the offset
# loop as a large swing of the ones count.
def lock_held_case(corner):
    name = f"lock_held_{corner}"

    async def run(dut):
        outcome = Outcome(name)
        bench = new_bench(dut, corner, **{
            "bbpd.trim_step_s": TRIM_STEP_S[corner],
            "bbpd.offset_s": OFFSET_S[corner],
            "bbpd.latency_s": LATENCY_S[corner],
            "bbpd.window_s": 0.0,
            "dtc.jitter_s": EDGE_JITTER_S,
            "divider.jitter_s": 0.0,
        })
        await bench.cold_start(CHANNEL)
        exits = int(dut.lock_exits.value)
        dut.worst_imbalance.value = 0
        dut.worst_pair.value = 0
        closed = await close_and_lock(bench, outcome, 20e-6)
        if closed is not None and outcome.check(bench.outputs.state == LOCKED, "no lock"):
            await judge_lock(bench, outcome, CHANNEL, closed, settle=False)
            await bench.run(bench.state_entry(LOCKED) + HOLD_S - bench.time)
            losses = int(dut.lock_exits.value) - exits
            outcome.figure(f"{losses} losses of lock in {HOLD_S * 1e6:.0f} us, "
                           f"largest imbalance in lock {int(dut.worst_imbalance.value)} in one window, "
                           f"{int(dut.worst_pair.value)} in two in a row on one side")
            outcome.check(losses == 0, f"{losses} losses of lock in {HOLD_S * 1e6:.0f} us")
            outcome.check(bench.outputs.state == LOCKED, "not locked at the end")
        outcome.finish()

    globals()[name] = case(run, name)


for corner in ("slow", "typ", "fast"):
    lock_held_case(corner)
