# ============================================================================
# test_accumulator.py     accumulator cases of the logic bench
# ============================================================================

from cocotb.triggers import Timer

from bench import case, unknown_bits

PERIOD_PS = 6667
ONE = 1 << 16


def dtc_code(gain, residue):
    return min(511, (gain * residue + (1 << 21)) >> 22)


async def hold_in_reset(dut, ratio, gain, preset):
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.ratio.value = ratio
    dut.gain.value = gain
    dut.preset.value = preset
    await Timer(20, unit="ns")


async def clock(dut, edges):
    for _ in range(edges):
        dut.clk.value = 1
        await Timer(PERIOD_PS // 2, unit="ps")
        dut.clk.value = 0
        await Timer(PERIOD_PS - PERIOD_PS // 2, unit="ps")


# ---- reset with a stopped clock ---------------------------------------------------
@case
async def accumulator_reset(dut):
    await hold_in_reset(dut, (30 << 16) + 437, 20288, 40000)
    dut.rst_n.value = 1
    await Timer(20, unit="ns")

    unknown = sum(unknown_bits(signal) for signal in (dut.p, dut.code, dut.residue))
    assert unknown == 0, f"{unknown} output bits unknown with the clock stopped"
    assert int(dut.p.value) == 14, f"p {int(dut.p.value)} before the first edge, expected 14"
    assert int(dut.code.value) == dtc_code(20288, 40000), "preset code not on the DTC"


# ---- one channel against the count -------------------------------------------------
def channel_case(name, ratio, gain, preset, edges):
    async def run(dut):
        await hold_in_reset(dut, ratio, gain, preset)
        dut.rst_n.value = 1
        await Timer(1, unit="ns")

        fraction = ratio % ONE
        residue = preset
        count = 0
        for k in range(1, edges + 1):
            assert int(dut.residue.value) == residue, f"edge {k}: residue {int(dut.residue.value)}, expected {residue}"
            assert int(dut.code.value) == dtc_code(gain, residue), f"edge {k}: code {int(dut.code.value)}"
            count += 16 + int(dut.p.value)
            assert count * ONE + residue - k * ratio == preset - fraction, f"edge {k}: count {count} off the channel"
            await clock(dut, 1)
            residue = (residue + fraction) % ONE

    globals()[name] = case(run, name)


channel_case("accumulator_third",  (29 << 16) + 21845, 20288, 40000, 300)
channel_case("accumulator_1_150", (30 << 16) + 437,   20288, 0,     300)
