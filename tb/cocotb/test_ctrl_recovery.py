# ============================================================================
# test_ctrl_recovery.py   lost reference, stopped divider and lost lock
# ============================================================================

from bench import case
from ctrl_cases import LOCKED, Outcome, close_and_lock, judge_lock, new_bench
from loop_bench import REF_PERIOD_PS

CHANNEL = 30 + 1 / 3
RELOCK_LIMIT_S = 150e-6
REF_LOST_LIMIT_S = 70e-9      # four divided periods, two synchroniser flops, margin
DIV_STOPPED_LIMIT_S = 150e-9  # eight reference periods, synchroniser and sequencer
DRIFT_REACH_S = 1e-3          # pull ramp: time to the band's reach at 0 V
DRIFT_END = 1.25              # pull ramp: stops at this share of the reach
LOSS_LIMIT_S = 20e-6          # loss of lock after the pull passes the reach
HELD_SHARE = 0.9              # lock must hold until the pull passes this share


# ---- shared steps ------------------------------------------------------------------------
async def locked_bench(dut, outcome, before):
    """A bench locked at CHANNEL after a cold start; the case ends if it is not."""
    bench = new_bench(dut)
    await bench.cold_start(CHANNEL)
    closed = await close_and_lock(bench, outcome, 20e-6)
    if closed is None or bench.outputs.state != LOCKED:
        outcome.check(False, f"no lock before {before}")
        outcome.finish()
    return bench


async def judge_relock(bench, outcome, since, after):
    """Lock again within RELOCK_LIMIT_S of since, then judged; True if it came."""
    await bench.run(RELOCK_LIMIT_S, until=lambda: bench.outputs.state == LOCKED)
    relocked = bench.state_entry(LOCKED)
    if not outcome.check(relocked is not None and relocked > since, f"no lock after {after}"):
        return False
    outcome.figure(f"relocked {(relocked - since) * 1e6:.1f} us after {after}")
    await bench.run(1e-6)
    await judge_lock(bench, outcome, CHANNEL, bench.state_entry(4), settle=False)
    return True


# ---- lost reference and its return -------------------------------------------------
@case
async def lost_reference(dut):
    outcome = Outcome("lost_reference")
    bench = await locked_bench(dut, outcome, "the reference was stopped")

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
    await judge_relock(bench, outcome, bench.time, "the reference returned")
    status = await bench.status()
    outcome.check(status["ref_lost"], "status.ref_lost cleared without a restart")
    outcome.finish()


# ---- stopped divided clock -------------------------------------------------------------
@case
async def stopped_divider(dut):
    outcome = Outcome("stopped_divider")
    bench = await locked_bench(dut, outcome, "the divider was stopped")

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
    await judge_relock(bench, outcome, bench.time, "the divider restarted")
    outcome.finish()


# ---- oscillator drifting out of its band ----------------------------------------------
# After lock the oscillator's frequency rises slowly against its band table, as
# from a drift of temperature, until the band cannot reach the channel even
# with vctrl at 0 V. The loop then slips cycles, lock must end and band search
# must run again and find a band that reaches the channel. The drift stops
# where lock ended. The ramp, 3 % in about 1 ms, leaves a phase error of about
# 2 ps while the band still reaches, which the offset loop takes up.
@case
async def lost_lock_drift(dut):
    outcome = Outcome("lost_lock_drift")
    bench = await locked_bench(dut, outcome, "the drift")

    band = bench.outputs.band
    target = CHANNEL * 1e12 / REF_PERIOD_PS
    reach = target / bench.table.frequency(band, 0.0) - 1
    exits = int(dut.lock_exits.value)
    start = bench.time

    def pull_at(time):
        return min(DRIFT_END, (time - start) / DRIFT_REACH_S) * reach

    # The pull rises at each event of the plant, so the ramp has no steps.
    def drift():
        if int(dut.lock_exits.value) != exits or bench.plant is None:
            return True
        bench.plant.pull = pull_at(bench.time)
        return False

    await bench.run(DRIFT_END * DRIFT_REACH_S, until=drift)
    lost = bench.time if int(dut.lock_exits.value) != exits else None
    outcome.check(lost is not None or bench.plant is not None, "hold asserted without a loss of lock")
    if lost is not None:
        bench.pull_oscillator(pull_at(lost))
    outcome.figure(f"band {band}, reach {reach * 100:.2f} % of pull")
    if not outcome.check(lost is not None, "lock never lost"):
        outcome.finish()
    share = (lost - start) / DRIFT_REACH_S
    outcome.figure(f"lock lost at {share:.3f} of the reach")
    outcome.check(share >= HELD_SHARE, f"lock lost at {share:.3f} of the reach, before {HELD_SHARE}")
    outcome.check(lost - start <= DRIFT_REACH_S + LOSS_LIMIT_S,
                  f"lock lost {(lost - start - DRIFT_REACH_S) * 1e6:.1f} us after the reach, over 20 us")

    if await judge_relock(bench, outcome, lost, "the loss"):
        outcome.check(bench.outputs.band != band, "band search kept the band that cannot reach")
    outcome.finish()
