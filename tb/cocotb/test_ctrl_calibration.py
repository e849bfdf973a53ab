# ============================================================================
# test_ctrl_calibration.py  gain loop, offset loop and a failing calibration
# ============================================================================

from bench import case
from ctrl_cases import (GAIN_TOLERANCE, LOCKED, TRACK, Outcome, close_and_lock, judge_lock,
                        new_bench)
from loop_bench import GAIN, ideal_gain

# The band count is 512 cycles in this build, coarser than the quarter band
# step that the search needs, so lock points are printed and not judged.
DEFAULT_GAIN = 20288
RUN_AFTER_LOCK_S = 2e-6


async def gain_error(bench, n):
    return await bench.read(GAIN) / ideal_gain(bench.params, n) - 1


# ---- fractions with g preset off (gain loop pairing) -------------------------------
def fraction_case(name, fraction, preset, settle):
    async def run(dut):
        outcome = Outcome(name)
        bench = new_bench(dut)
        n = 30 + fraction
        await bench.cold_start(n, gain_init=ideal_gain(bench.params, n) * (1 + preset))
        closed = await close_and_lock(bench, outcome, 20e-6)
        if closed is not None:
            await bench.run(RUN_AFTER_LOCK_S)
            await judge_lock(bench, outcome, n, closed, settle=settle, window=False)
        outcome.finish()

    globals()[name] = case(run, name)


for label, fraction in (("1_150", 1 / 150), ("1_3", 1 / 3), ("1_2", 1 / 2), ("2_3", 2 / 3)):
    fraction_case(f"fraction_{label}_gain_high", fraction, +0.10, False)
    fraction_case(f"fraction_{label}_gain_low", fraction, -0.10, False)

fraction_case("gain_preset_high_23", 1 / 3, +0.23, True)
fraction_case("gain_preset_low_23", 1 / 3, -0.23, True)


# ---- static offset between pump and BBPD ------------------------------------------------
# The pump's own mismatch and charge offset come from the parameter file. With
# the offset loop off the case checks only that no false failure is flagged
# and that g does not run, because the gain loop may stall there.
def offset_case(name, fraction, offset_s, offset_loop):
    async def run(dut):
        outcome = Outcome(name)
        bench = new_bench(dut, **{"bbpd.offset_s": offset_s})
        n = 30 + fraction
        await bench.cold_start(n, offset=offset_loop)
        start_error = DEFAULT_GAIN / ideal_gain(bench.params, n) - 1
        if offset_loop:
            closed = await close_and_lock(bench, outcome, 20e-6)
            if closed is not None:
                await bench.run(RUN_AFTER_LOCK_S)
                await judge_lock(bench, outcome, n, closed, settle=False, gain=fraction != 0, window=False)
        else:
            await bench.run(400e-6, until=lambda: bench.outputs.state >= TRACK)
            await bench.run(15e-6)
            status = await bench.status()
            outcome.check(not status["fail"], "calibration failure flagged")
            outcome.figure("locked" if status["lock"] else "not locked")
        error = await gain_error(bench, n)
        if offset_loop and fraction != 0:
            outcome.figure(f"preset g error {start_error * 100:+.2f} %")
        else:
            outcome.figure(f"g error {start_error * 100:+.2f} % preset, {error * 100:+.2f} % at end")
        if fraction == 0:
            outcome.check(abs(error - start_error) < 1e-9, "g moved on an integer channel")
        elif not offset_loop:
            outcome.check(abs(error) <= abs(start_error) + GAIN_TOLERANCE, "g ran away with the offset loop off")
        outcome.finish()

    globals()[name] = case(run, name)


for label, fraction in (("1_150", 1 / 150), ("1_256", 1 / 256), ("integer", 0.0)):
    for sign, offset in (("plus", 2e-12), ("minus", -2e-12)):
        for loop_label, loop in (("on", True), ("off", False)):
            offset_case(f"offset_{loop_label}_{label}_{sign}_2ps", fraction, offset, loop)


# ---- channel near an integer (4.5001 GHz) -------------------------------------------------
@case
async def near_integer_4g5001(dut):
    outcome = Outcome("near_integer_4g5001")
    bench = new_bench(dut)
    n = 4.5001e9 / 150e6
    preset = 0.05
    await bench.cold_start(n, gain_init=ideal_gain(bench.params, n) * (1 + preset))
    closed = await close_and_lock(bench, outcome, 5e-6)
    if closed is not None:
        await bench.run(25e-6 - (bench.time - closed))
        status = await bench.status()
        error = await gain_error(bench, n)
        outcome.figure(f"g error {preset * 100:+.2f} % preset, {error * 100:+.2f} % after 25 us")
        outcome.check(not status["fail"], "calibration failure flagged on a legal channel")
        outcome.check(status["lock"], "not locked 25 us after the loop closed")
        outcome.check(abs(error) <= preset, "g moved away from the fitted gain")
    outcome.finish()


# ---- calibration that cannot succeed ----------------------------------------------------
# A DTC of 0.40 ps LSB spans 204 ps over 511 codes, short of the 220 ps
# oscillator period, so g must leave its range.
@case
async def calibration_fails_short_dtc(dut):
    outcome = Outcome("calibration_fails_short_dtc")
    bench = new_bench(dut, **{"dtc.lsb_s": 0.40e-12})
    n = 30 + 1 / 3
    await bench.cold_start(n)
    await bench.run(400e-6, until=lambda: bench.outputs.state >= TRACK)
    for _ in range(12):
        await bench.run(5e-6)
        status = await bench.status()
        if status["fail"]:
            break
    outcome.figure(f"g {await bench.read(GAIN)} of {ideal_gain(bench.params, n):.0f} needed")
    outcome.check(status["fail"], "no failure flag")
    outcome.check(not status["lock"], "lock reported")
    outcome.check(bench.state_entry(LOCKED) is None, "lock declared during the run")
    outcome.finish()
