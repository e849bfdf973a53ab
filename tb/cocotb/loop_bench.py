# ============================================================================
# loop_bench.py           ctrl closed around the event-driven plant
# ============================================================================

import copy
import math

import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.params import load
from model.plant import Plant
from model.spur import fitted_gain

# ---- timing of the harness ------------------------------------------------------
REF_PERIOD_PS = 6667
REF_RISE_PS = 3333
READ_AFTER_DIV_S = 1.5e-9
SEARCH_VSTEP_V = 0.1
GAIN_UNIT = 64

# ---- register map ------------------------------------------------------------------
CONTROL = 0x00
CHANNEL_INT = 0x02
CHANNEL_FRAC = 0x04
GAIN_INIT = 0x06
STATUS = 0x08
BAND_TRIM = 0x0A
GAIN = 0x0C
BTRIM = 0x0E
KVCO_HIGH = 0x10
KVCO_LOW = 0x12

ENABLE = 1 << 0
LMS_ENABLE = 1 << 1
OFFSET_ENABLE = 1 << 2
RESTART = 1 << 3

VSTEP = {0: 0, 1: 1, 2: -1, 3: 0}


def params_for(path, **changes):
    """Parameter file with the bench's reference period and any changes.

    changes are dotted keys, e.g. {"bbpd.offset_s": -2e-12}.
    """
    params = copy.deepcopy(load(path))
    params["fref_hz"] = 1e12 / REF_PERIOD_PS
    for key, value in changes.items():
        node = params
        parts = key.split(".")
        for part in parts[:-1]:
            node = node[part]
        if parts[-1] not in node:
            raise KeyError(f"no parameter {key}")
        node[parts[-1]] = value
    return params


def channel_word(n):
    return int(math.floor(n * 65536 + 0.5))


def ideal_gain(params, n):
    """g in units of 1/64 code that spans one oscillator period."""
    t_vco = 1.0 / (n * params["fref_hz"])
    return GAIN_UNIT * fitted_gain(params["dtc"]["lsb_s"], params["dtc"]["inl_s"], t_vco)


class Outputs:
    """ctrl's outputs to the analog blocks, from the harness words."""

    def __init__(self, ref_word, div_word):
        self.band = ref_word & 0x1F
        self.trim = (ref_word >> 5) & 0x7
        self.div_rst = (ref_word >> 8) & 1
        self.pfd_rst = (ref_word >> 9) & 1
        self.hold = (ref_word >> 10) & 1
        self.vstep = (ref_word >> 11) & 0x3
        self.en = (ref_word >> 13) & 1
        self.state = (ref_word >> 14) & 0xF
        self.btrim = div_word & 0x3F
        self.code = (div_word >> 6) & 0x1FF
        self.p = (div_word >> 15) & 0xF


class LoopBench:
    """ctrl closed around the plant, one case at a time.

    While the loop is closed the plant runs event by event. Only its divided
    edges and BBPD decisions are driven into ctrl, and ctrl's outputs are
    read back just after each divided edge, or at each reference edge while
    the dividers are held. While vctrl is held at vmid the plant is not
    stepped and the harness divides the band table's period by itself. A
    fresh plant, with both filter nodes at vmid, takes over when the
    sequencer aligns the PFD and dividers or hold falls.
    """

    def __init__(self, dut, params, seed=1):
        self.dut = dut
        self.params = params
        self.seed = seed
        self.plant = None
        self.table = Plant(params, seed=seed).table
        self.vmid = 0.5 * sum(params["vco"]["window_v"])
        self.start_ps = None
        self.origin_ps = None
        self.outputs = None
        self.divider_stalled = False
        self.reference_on = True
        self.pull = 0.0
        self.decision = 0
        self.plants = 0

    # ---- time ---------------------------------------------------------------------
    def now_ps(self):
        return int(get_sim_time("ps"))

    @property
    def time(self):
        """Seconds since the case started."""
        if self.plant is None:
            return (self.now_ps() - self.start_ps) * 1e-12
        return (self.origin_ps - self.start_ps) * 1e-12 + self.plant.time

    async def harness_at(self, plant_time):
        target = self.origin_ps + int(round(plant_time * 1e12))
        now = self.now_ps()
        if target > now:
            await Timer(target - now, unit="ps")

    # ---- start ----------------------------------------------------------------------
    def load_periods(self):
        """Oscillator periods of the harness's band table, pull included."""
        for band in range(32):
            for vstep, step in VSTEP.items():
                frequency = self.table.frequency(band, self.vmid + 0.1 * step) * (1 + self.pull)
                self.dut.period_as[(band << 2) | vstep].value = int(round(1e18 / frequency))

    async def start(self):
        """Reset asserted on a reference-period boundary, band table loaded."""
        dut = self.dut
        self.load_periods()
        dut.divider_stall.value = 0
        dut.rst_n.value = 0
        dut.bbq.value = 0
        self.decision = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.ref_gate.value = 1
        now = self.now_ps()
        self.start_ps = REF_PERIOD_PS * (now // REF_PERIOD_PS + 2)
        await Timer(self.start_ps - now, unit="ps")
        self.read_outputs()

    # ---- outputs ----------------------------------------------------------------------
    def read_outputs(self):
        ref_word = self.dut.ref_word.value
        div_word = self.dut.div_word.value
        if ref_word < 0 or div_word < 0:
            raise AssertionError(f"unknown ctrl output at {self.time * 1e6:.3f} us")
        outputs = Outputs(int(ref_word), int(div_word))
        previous = self.outputs
        self.outputs = outputs

        if self.plant is None:
            if self.dut.plant_needed.value == 1:
                self.start_plant()
            return outputs

        plant = self.plant
        plant.bias = bool(outputs.en)
        plant.hold = bool(outputs.hold)
        plant.vstep = VSTEP[outputs.vstep]
        plant.band = outputs.band
        plant.trim = outputs.trim
        plant.p = outputs.p
        plant.code = outputs.code
        plant.btrim = outputs.btrim

        # dividers and PFD restart together when their resets fall
        if (previous.div_rst and not outputs.div_rst) or (previous.pfd_rst and not outputs.pfd_rst):
            plant.reset_pfd_divider()

        # back to the band table once vctrl is held with the PFD in reset
        if self.dut.plant_needed.value == 0:
            self.plant = None
        return outputs

    def start_plant(self):
        """A fresh plant from the last reference edge, filter nodes at vmid."""
        now = self.now_ps()
        self.origin_ps = REF_PERIOD_PS * ((now - REF_RISE_PS) // REF_PERIOD_PS)
        plant = Plant(self.params, seed=self.seed + self.plants)
        self.plants += 1
        plant.step_reference(REF_RISE_PS * 1e-12)
        out = self.outputs
        plant.bias = bool(out.en)
        plant.hold = bool(out.hold)
        plant.vstep = VSTEP[out.vstep]
        plant.band = out.band
        plant.trim = out.trim
        plant.p = out.p
        plant.code = out.code
        plant.btrim = out.btrim
        plant.pull = self.pull
        plant.charge_to_vmid()
        plant.run_until((now - self.origin_ps) * 1e-12)
        if not self.reference_on:
            plant.stop_reference()
        if self.divider_stalled:
            plant.stall_divider()
        self.plant = plant

    @property
    def exact(self):
        """True while no divided edge reaches ctrl, so each reference edge is a read."""
        out = self.outputs
        return out.div_rst or self.divider_stalled or not out.en

    @property
    def vctrl(self):
        if self.plant is None:
            return self.vmid + 0.1 * VSTEP[self.outputs.vstep]
        return self.plant.vctrl

    def state_entry(self, state):
        """Time at which the sequencer last entered state, or None."""
        value = int(self.dut.state_entry_ps[state].value)
        if value < self.start_ps:
            return None
        return (value - self.start_ps) * 1e-12

    # ---- event loop ------------------------------------------------------------------
    async def dispatch(self, event):
        time, name, value = event
        dut = self.dut

        if name == "ref":
            if self.exact:
                await self.harness_at(time + 1e-12)
                self.read_outputs()
            return

        if name == "bbpd":
            if not self.outputs.pfd_rst and value != self.decision:
                await self.harness_at(time)
                dut.bbq.value = value
                self.decision = value
            return

        if name == "div":
            if self.exact:
                return
            await self.harness_at(time)
            dut.div.value = 1

            # p moves on the edge and the code on the fall, both before the
            # plant takes p (3 ns) and well before the next edge
            for later in self.plant.run_until(time + READ_AFTER_DIV_S):
                await self.dispatch(later)
                if self.plant is None:
                    return
            await self.harness_at(time + READ_AFTER_DIV_S)
            self.read_outputs()

    async def step(self, limit, task=None):
        """One plant event, or, while held, until the plant is needed."""
        if self.plant is not None:
            await self.dispatch(self.plant.next_event())
            return
        wait = Timer(max(1, int(round(limit * 1e12))), unit="ps")
        needed = RisingEdge(self.dut.plant_needed)
        if task is None:
            await First(needed, wait)
        else:
            await First(needed, wait, task.complete)
        self.read_outputs()

    async def run(self, duration, until=None):
        """Run for duration seconds, or until until() is true after a step."""
        end = self.time + duration
        while self.time < end:
            await self.step(end - self.time)
            if until is not None and until():
                return True
        return False

    async def run_while(self, task, limit):
        """Run the loop until a concurrent harness task is done."""
        end = self.time + limit
        while not task.done():
            if self.time > end:
                raise AssertionError("register access did not finish")
            await self.step(end - self.time, task)
        return task.result()

    # ---- register port ------------------------------------------------------------
    async def _access(self, address, data=None):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.paddr.value = address
        dut.pwrite.value = 0 if data is None else 1
        dut.pwdata.value = 0 if data is None else data
        dut.psel.value = 1
        dut.penable.value = 0
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        for _ in range(16):
            await RisingEdge(dut.pclk)
            if dut.pready.value == 1:
                break
        else:
            raise AssertionError(f"no pready at address 0x{address:02x}")
        result = dut.prdata.value
        if dut.pslverr.value == 1:
            raise AssertionError(f"slave error at address 0x{address:02x}")
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        if data is None:
            if not result.is_resolvable:
                raise AssertionError(f"unknown read data at 0x{address:02x}: {result}")
            return int(result)
        return None

    async def write(self, address, data):
        task = cocotb.start_soon(self._access(address, data))
        await self.run_while(task, 20e-6)

    async def read(self, address):
        task = cocotb.start_soon(self._access(address))
        return await self.run_while(task, 20e-6)

    async def status(self):
        word = await self.read(STATUS)
        return {"lock": word & 1, "fail": (word >> 1) & 1, "ref_lost": (word >> 2) & 1,
                "div_stopped": (word >> 3) & 1, "state": (word >> 4) & 0xF}

    # ---- sequences ------------------------------------------------------------------
    async def sync(self):
        """Bring the harness up to the plant's time."""
        if self.plant is not None:
            await self.harness_at(self.plant.time)

    async def release_reset(self, settle=200e-9):
        await self.run(settle)
        await self.sync()
        self.dut.rst_n.value = 1
        await self.run(settle)

    async def configure(self, n, gain_init=None, lms=True, offset=True):
        word = channel_word(n)
        await self.write(CHANNEL_INT, word >> 16)
        await self.write(CHANNEL_FRAC, word & 0xFFFF)
        if gain_init is not None:
            await self.write(GAIN_INIT, int(round(gain_init)))
        self.control = (LMS_ENABLE if lms else 0) | (OFFSET_ENABLE if offset else 0)
        await self.write(CONTROL, self.control)

    async def enable(self):
        await self.write(CONTROL, self.control | ENABLE)

    async def cold_start(self, n, gain_init=None, lms=True, offset=True):
        await self.start()
        await self.release_reset()
        await self.configure(n, gain_init, lms, offset)
        await self.enable()

    # ---- faults of the plant -------------------------------------------------------
    def pull_oscillator(self, pull):
        """The oscillator's frequency off its band table, in the plant and the harness."""
        self.pull = pull
        self.load_periods()
        if self.plant is not None:
            self.plant.pull = pull

    def stall_divider(self):
        self.divider_stalled = True
        self.dut.divider_stall.value = 1
        if self.plant is not None:
            self.plant.stall_divider()

    def release_divider(self):
        self.divider_stalled = False
        self.dut.divider_stall.value = 0
        if self.plant is not None:
            self.plant.release_divider()

    async def stop_reference(self):
        await self.sync()
        self.reference_on = False
        if self.plant is not None:
            self.plant.stop_reference()
        self.dut.ref_gate.value = 0

    async def start_reference(self):
        """Reopen the reference while its clock is low."""
        period = REF_PERIOD_PS * 1e-12
        while not 0.55 * period < (self.time - REF_RISE_PS * 1e-12) % period < 0.9 * period:
            await self.step(0.3e-9)
        await self.sync()
        self.reference_on = True
        if self.plant is not None:
            self.plant.start_reference()
        self.dut.ref_gate.value = 1
