# ============================================================================
# plant.py                event-driven analog plant for the logic bench
# ============================================================================
"""Oscillator, dividers, DTC, PFD, pump, filter and BBPD in seconds.

The plant moves from event to event.  Between events the pump current is
constant, so the filter has a closed form, and the oscillator frequency is
taken linear in vctrl about the value at the last event.  Events are
returned one at a time by next_event(), so a testbench can change the
plant's inputs before the next one.
"""

import heapq
import math

import numpy as np

from .vco import BandTable

# ---- fixed figures ---------------------------------------------------------
VDD = 1.2
VMID_STEP = 0.1
LATCH_DELAY = 3e-9          # p is taken this long after a divided edge
HOLD_SWITCH_TAU = 10e-9     # vctrl to vmid through the hold switch
MODULUS_BASE = 16
TRIM_MIDDLE = 32
JITTER_BATCH = 4096


def _rail(voltage):
    """A filter node cannot leave the supply, where the pump runs out of headroom."""
    return min(VDD, max(0.0, voltage))


class Plant:
    """Phase-domain plant with the ports that the logic drives.

    Inputs (attributes, set between events): band (0..31), p (modulus 16+p),
    code (DTC, 0..511), trim (pump, 0..7), btrim (BBPD delay, 0..63), hold,
    vstep (-1, 0 or +1), bias (enable),
    pull (the oscillator's frequency off its band table, relative, as from a
    drift of temperature after band search).  Methods: next_event(),
    run_until(), step_reference(), stop_reference(), start_reference(),
    reset_pfd_divider(), stall_divider(), release_divider(), charge_to_vmid().

    next_event() returns (time, name, value) with name "ref", "div", "dtc"
    or "bbpd" (value q: 1 when the DTC edge came before the flop's clock).
    """

    def __init__(self, params, seed=1, edge_jitter=True):
        self.fref = params["fref_hz"]
        self.tref = 1.0 / self.fref
        self.table = BandTable(params["vco"]["bands"], params["vco"]["window_v"])
        window = params["vco"]["window_v"]
        self.vmid_nominal = 0.5 * (window[0] + window[1])

        # filter
        filt = params["filter"]
        self.r = filt["r_ohm"]
        self.c1 = filt["c1_f"]
        self.c2 = max(filt["c2_f"], 1e-15)
        self.ctotal = self.c1 + self.c2
        self.share = self.c1 / self.ctotal
        self.tau = self.r * self.c1 * self.c2 / self.ctotal
        self.hold_tau_c1 = self.r * self.c1

        # pump
        pump = params["pump"]
        self.gain = pump["gain_a"]
        self.offset = pump["offset_c"]
        self.reset_delay = pump["reset_delay_s"]
        self.trim_currents = pump["trim_current_a"]
        self.pump_v = pump["vctrl_v"]
        self.pump_net = [up - dn for up, dn in zip(pump["up_a"], pump["dn_a"])]
        self.net_at_mid = float(np.interp(self.vmid_nominal, self.pump_v, self.pump_net))

        # DTC, BBPD, divider
        self.lsb = params["dtc"]["lsb_s"]
        self.inl = list(params["dtc"]["inl_s"])
        self.dtc_jitter = params["dtc"]["jitter_s"] if edge_jitter else 0.0
        self.divider_jitter = params["divider"]["jitter_s"] if edge_jitter else 0.0
        bbpd = params["bbpd"]
        self.bbpd_offset = bbpd["offset_s"]
        self.bbpd_window = bbpd["window_s"]
        self.bbpd_step = bbpd["trim_step_s"]
        self.bbpd_latency = bbpd["latency_s"]

        self.generator = np.random.default_rng(seed)
        self.normals = []

        # inputs
        self.band = 16
        self.p = 14
        self.code = 0
        self.trim = 4
        self.btrim = TRIM_MIDDLE
        self.hold = True
        self.vstep = 0
        self.bias = False
        self.pull = 0.0

        # state
        self.time = 0.0
        self.v1 = 0.0
        self.v2 = 0.0
        self.remaining = float(MODULUS_BASE + self.p)
        self.count_modulus = MODULUS_BASE + self.p
        self.up = False
        self.dn = False
        self.up_time = None
        self.dn_time = None
        self.last_dtc = -math.inf
        self.reference_on = True
        self.reference_shift = 0.0
        self.reference_index = 0
        self.divider_stalled = False
        self.events = []
        self.sequence = 0
        self.pfd_errors = []
        self._schedule(0.0, "ref")

    # ---- observables ------------------------------------------------------------
    @property
    def vctrl(self):
        return self.v2

    @property
    def vmid(self):
        return self.vmid_nominal + VMID_STEP * self.vstep if self.bias else 0.0

    @property
    def frequency(self):
        return self._oscillator(self.v2)[0] if self.bias else 0.0

    @property
    def modulus(self):
        return MODULUS_BASE + self.p

    # ---- reference ------------------------------------------------------------------
    def step_reference(self, step):
        """Every later reference edge moves later by step seconds."""
        self.reference_shift += step
        self._drop("ref")
        self._schedule_reference()

    def stop_reference(self):
        self.reference_on = False
        self._drop("ref")

    def start_reference(self):
        self.reference_on = True
        self.reference_index = math.floor((self.time - self.reference_shift) / self.tref) + 1
        self._drop("ref")
        self._schedule_reference()

    def reset_pfd_divider(self):
        """PFD cleared and the divider count restarted, as on a reference edge."""
        self.up = self.dn = False
        self.up_time = self.dn_time = None
        self._drop("pump_off")
        self._drop("latch")
        self.count_modulus = self.modulus
        self.remaining = float(self.count_modulus)

    # ---- divider and filter -----------------------------------------------------------
    def stall_divider(self):
        """No divided edge until release; oscillator and pump keep running."""
        self.divider_stalled = True

    def release_divider(self):
        """Count restarts from the current time with the current modulus."""
        self.divider_stalled = False
        self.count_modulus = self.modulus
        self.remaining = float(self.count_modulus)

    def charge_to_vmid(self):
        """Both filter nodes at vmid, as after a long hold."""
        self.v1 = self.v2 = self.vmid

    # ---- event queue -----------------------------------------------------------------
    def _schedule(self, time, name, value=None):
        self.sequence += 1
        heapq.heappush(self.events, (time, self.sequence, name, value))

    def _drop(self, name):
        self.events = [event for event in self.events if event[2] != name]
        heapq.heapify(self.events)

    def _schedule_reference(self):
        if self.reference_on:
            time = self.reference_index * self.tref + self.reference_shift
            while time < self.time:
                self.reference_index += 1
                time = self.reference_index * self.tref + self.reference_shift
            self._schedule(time, "ref")

    def _normal(self):
        if not self.normals:
            self.normals = self.generator.standard_normal(JITTER_BATCH).tolist()
        return self.normals.pop()

    # ---- continuous state ------------------------------------------------------------------
    def _current(self):
        """Pump current into vctrl while the PFD state holds."""
        if not self.bias or self.hold or not (self.up or self.dn):
            return 0.0
        scale = self.trim_currents[self.trim] / self.trim_currents[4]
        if self.up and self.dn:
            net = float(np.interp(self.v2, self.pump_v, self.pump_net))
            charge = self.offset + (net - self.net_at_mid) * self.reset_delay
            return scale * charge / self.reset_delay
        return scale * self.gain if self.up else -scale * self.gain

    def _evolve(self, span, current):
        """(v1, v2, integral of v2) after span seconds."""
        if self.hold:
            target = self.vmid
            fall1 = math.exp(-span / self.hold_tau_c1)
            fall2 = math.exp(-span / HOLD_SWITCH_TAU)
            v1 = target + (self.v1 - target) * fall1
            v2 = target + (self.v2 - target) * fall2
            area = target * span + (self.v2 - target) * HOLD_SWITCH_TAU * (1 - fall2)
            return v1, v2, area
        mean = self.share * self.v1 + (1 - self.share) * self.v2
        diff = self.v2 - self.v1
        settled = current * self.tau / self.c2
        fall = math.exp(-span / self.tau)
        mean_end = mean + current * span / self.ctotal
        diff_end = settled + (diff - settled) * fall
        area = (mean * span + current * span * span / (2 * self.ctotal)
                + self.share * (settled * span + (diff - settled) * self.tau * (1 - fall)))
        v2 = mean_end + self.share * diff_end
        return v2 - diff_end, v2, area

    def _oscillator(self, vctrl):
        """(frequency, Kvco) of the oscillator at vctrl, pull included."""
        scale = 1.0 + self.pull
        return (scale * self.table.frequency(self.band, vctrl),
                scale * self.table.gain(self.band, vctrl))

    def _until_divided(self, current):
        """Seconds to the next divided edge, or None."""
        if not self.bias or self.divider_stalled:
            return None
        f0, slope = self._oscillator(self.v2)
        if f0 <= 0:
            return None
        span = self.remaining / f0
        for _ in range(5):
            _, v2, area = self._evolve(span, current)
            cycles = f0 * span + slope * (area - self.v2 * span)
            rate = f0 + slope * (v2 - self.v2)
            if rate <= 0:
                return None
            correction = (cycles - self.remaining) / rate
            span -= correction
            if abs(correction) < 1e-16:
                break
        return max(span, 0.0)

    def _advance(self, span, current):
        if span <= 0:
            return
        if self.bias:
            f0, slope = self._oscillator(self.v2)
        v1, v2, area = self._evolve(span, current)
        if self.bias and not self.divider_stalled:
            self.remaining -= f0 * span + slope * (area - self.v2 * span)
        self.v1, self.v2 = _rail(v1), _rail(v2)
        self.time += span

    # ---- events ----------------------------------------------------------------------------
    def next_event(self):
        """Advance to the next event seen outside the plant and return it."""
        while True:
            current = self._current()
            fixed = self.events[0][0] if self.events else math.inf
            divided = self._until_divided(current)
            if divided is not None and self.time + divided < fixed:
                self._advance(divided, current)
                self.remaining = 0.0
                return self._divided_edge()
            if math.isinf(fixed):
                raise RuntimeError("plant has no event left: no reference and no oscillator")
            time, _, name, value = heapq.heappop(self.events)
            self._advance(time - self.time, current)
            result = self._handle(name, value)
            if result is not None:
                return result

    def run_until(self, stop):
        """Every outside event up to stop seconds, the plant left at stop."""
        out = []
        while True:
            fixed = self.events[0][0] if self.events else math.inf
            current = self._current()
            divided = self._until_divided(current)
            upcoming = min(fixed, self.time + divided if divided is not None else math.inf)
            if upcoming > stop:
                self._advance(stop - self.time, current)
                return out
            out.append(self.next_event())

    def _divided_edge(self):
        time = self.time
        self.count_modulus = self.modulus
        self.remaining = float(self.count_modulus)
        self._schedule(time + LATCH_DELAY, "latch")
        delay = self.code * self.lsb + self.inl[self.code]
        jitter = math.hypot(self.dtc_jitter, self.divider_jitter)
        if jitter:
            delay += jitter * self._normal()
        self._schedule(time + max(delay, 0.0), "dtc")
        return (time, "div", None)

    def _handle(self, name, value):
        time = self.time
        if name == "ref":
            self.reference_index += 1
            self._schedule_reference()
            clock = time + self.bbpd_offset + (self.btrim - TRIM_MIDDLE) * self.bbpd_step
            self._schedule(max(clock, time), "bbpd_clock")
            self.up_time = time if not self.up else self.up_time
            self.up = True
            self._pfd_both()
            return (time, "ref", None)
        if name == "dtc":
            self.last_dtc = time
            self.dn_time = time if not self.dn else self.dn_time
            self.dn = True
            self._pfd_both()
            return (time, "dtc", None)
        if name == "pump_off":
            self.up = self.dn = False
            self.up_time = self.dn_time = None
            return None
        if name == "latch":
            self.remaining += self.modulus - self.count_modulus
            self.count_modulus = self.modulus
            return None
        if name == "bbpd_clock":
            self._schedule(time + self.bbpd_latency, "bbpd", self._decide(time))
            return None
        if name == "bbpd":
            return (time, "bbpd", value)
        raise RuntimeError(f"unknown plant event {name}")

    def _pfd_both(self):
        if self.up and self.dn and not any(event[2] == "pump_off" for event in self.events):
            self.pfd_errors.append((self.up_time, self.dn_time - self.up_time))
            self._schedule(self.time + self.reset_delay, "pump_off")

    def _decide(self, clock):
        """q of the flop: 1 when the DTC edge nearest the clock came first."""
        nearest = self.last_dtc
        for event in self.events:
            if event[2] == "dtc" and abs(event[0] - clock) < abs(nearest - clock):
                nearest = event[0]
        if abs(nearest - clock) < 0.5 * self.bbpd_window:
            return int(self.generator.random() < 0.5)
        return int(clock - 0.5 * self.tref < nearest <= clock)
