# ============================================================================
# test_ctrl_recovery.py   lost reference and stopped divider
# ============================================================================

from bench import case
from ctrl_cases import LOCKED, Outcome, close_and_lock, judge_lock, new_bench

CHANNEL = 30 + 1 / 3
RELOCK_LIMIT_S = 150e-6
REF_LOST_LIMIT_S = 70e-9      # four divided periods, two synchroniser flops, margin
DIV_STOPPED_LIMIT_S = 150e-9  # eight reference periods, synchroniser and sequencer


# ---- lost reference and its return -------------------------------------------------
@case
async def lost_reference(dut):
    outcome = Outcome("lost_reference")
    bench = new_bench(dut)
    await bench.cold_start(CHANNEL)
    closed = await close_and_lock(bench, outcome, 20e-6)
    if closed is None or bench.outputs.state != LOCKED:
        outcome.check(False, "no lock before the reference was stopped")
        outcome.finish()

    await bench.stop_reference()
    stopped = bench.time
    await bench.run(2e-6, until=lambda: bench.plant is None)
    held = bench.time - stopped
    outcome.figure(f"hold {held * 1e9:.1f} ns after the reference stopped")
    outcome.check(bench.outputs.hold and bench.outputs.pfd_rst, "hold and pfd_rst not asserted")
    outcome.check(held <= REF_LOST_LIMIT_S, f"pump stopped {held * 1e9:.1f} ns after the reference, over 70 ns")

    await bench.run(2e-6)
    status = await bench.status()
    outcome.check(status["ref_lost"], "status.ref_lost not set")

    await bench.start_reference()
    returned = bench.time
    await bench.run(RELOCK_LIMIT_S, until=lambda: bench.outputs.state == LOCKED)
    relocked = bench.state_entry(LOCKED)
    if outcome.check(relocked is not None and relocked > returned, "no lock after the reference returned"):
        outcome.figure(f"relocked {(relocked - returned) * 1e6:.1f} us after the reference returned")
        await bench.run(1e-6)
        await judge_lock(bench, outcome, CHANNEL, bench.state_entry(4), settle=False)
    status = await bench.status()
    outcome.check(status["ref_lost"], "status.ref_lost cleared without a restart")
    outcome.finish()


# ---- stopped divided clock -------------------------------------------------------------
@case
async def stopped_divider(dut):
    outcome = Outcome("stopped_divider")
    bench = new_bench(dut)
    await bench.cold_start(CHANNEL)
    closed = await close_and_lock(bench, outcome, 20e-6)
    if closed is None or bench.outputs.state != LOCKED:
        outcome.check(False, "no lock before the divider was stopped")
        outcome.finish()

    bench.stall_divider()
    stopped = bench.time
    await bench.run(2e-6, until=lambda: bench.plant is None)
    held = bench.time - stopped
    outcome.figure(f"hold {held * 1e9:.1f} ns after the divider stopped")
    outcome.check(held <= DIV_STOPPED_LIMIT_S, f"pump stopped {held * 1e9:.1f} ns after the divider, over 150 ns")

    await bench.run(3e-6)
    status = await bench.status()
    outcome.check(status["div_stopped"], "status.div_stopped not set")
    outcome.check(not status["lock"], "lock still reported with the divider stopped")

    bench.release_divider()
    released = bench.time
    await bench.run(RELOCK_LIMIT_S, until=lambda: bench.outputs.state == LOCKED)
    relocked = bench.state_entry(LOCKED)
    if outcome.check(relocked is not None and relocked > released, "no lock after the divider restarted"):
        outcome.figure(f"relocked {(relocked - released) * 1e6:.1f} us after the divider restarted")
        await bench.run(1e-6)
        await judge_lock(bench, outcome, CHANNEL, bench.state_entry(4), settle=False)
    outcome.finish()
