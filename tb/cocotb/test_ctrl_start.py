# ============================================================================
# test_ctrl_start.py      reset test and cold starts at full counts
# ============================================================================

from cocotb.triggers import Timer

from bench import case, record, unknown_bits
from ctrl_cases import Outcome, close_and_lock, judge_lock, judge_trim, new_bench
from loop_bench import CONTROL, ENABLE

CHANNEL = 30 + 1 / 3

OUTPUTS = ("en", "vstep", "hold", "pfd_rst", "div_rst", "trim", "code", "btrim", "band", "p",
           "pready", "prdata", "pslverr")


# ---- reset test -------------------------------------------------------------------
# No divided clock reaches ctrl until the bias is enabled, because the
# oscillator and the CML stage have no bias before that.
@case
async def reset_unknowns(dut):
    bench = new_bench(dut)
    unknown = 0
    where = []

    def look(label):
        nonlocal unknown
        found = sum(unknown_bits(getattr(dut, name)) for name in OUTPUTS)
        if found:
            where.append(f"{found} bits {label}")
        unknown += found

    # The bench's own reads stop at an unknown output word, so what is
    # still unknown then is counted before the case fails.
    try:
        await bench.start()
        await Timer(20, unit="ns")
        look("in reset")
        await bench.release_reset()
        look("after reset")
        await bench.run(1e-6)
        look("1 us after reset, no divided clock")
        await bench.write(CONTROL, ENABLE)
        await bench.run(1e-6, until=lambda: bench.outputs.en)
        look("with the bias enabled")
        await bench.run(10e-6)
        look("in band search")
    except AssertionError as error:
        before = unknown
        look(f"when the bench stopped ({error})")
        if unknown == before:
            unknown += 1
            where.append(str(error))
    finally:
        record("unknown_outputs", unknown)

    assert unknown == 0, "unknown outputs: " + ", ".join(where)


# ---- cold starts ---------------------------------------------------------------------
def cold_start_case(corner):
    async def run(dut):
        outcome = Outcome(f"cold_start_{corner}")
        bench = new_bench(dut, corner)
        await bench.cold_start(CHANNEL)
        closed = await close_and_lock(bench, outcome, 20e-6)
        if closed is not None:
            await bench.run(2e-6)
            await judge_lock(bench, outcome, CHANNEL, closed)
            await judge_trim(bench, outcome)
        outcome.finish()

    name = f"cold_start_{corner}"
    globals()[name] = case(run, name)


for corner in ("typ", "slow", "fast"):
    cold_start_case(corner)
