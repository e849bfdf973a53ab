# ============================================================================
# ctrl_cases.py           shared runs and checks of the ctrl cases
# ============================================================================

import os

from bench import record
from loop_bench import (BAND_TRIM, GAIN, KVCO_HIGH, KVCO_LOW, LoopBench, ideal_gain,
                        params_for)

CASES_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tests", "cases")

TRACK = 4
LOCKED = 5

# ---- limits -----------------------------------------------------------------------
LOCK_WINDOW_S = 10e-12        # phase error about the lock point
SETTLE_LIMIT_S = 5e-6         # after the loop closes
GAIN_TOLERANCE = 0.01         # of the fitted g, after lock
LOCK_WINDOW_V = (0.40, 0.75)  # lock point of vctrl
PRODUCT_TOLERANCE = 0.10      # Icp * Kvco against 220 uA * 150 MHz/V
NOMINAL_PRODUCT = 220e-6 * 150e6
KVCO_STEP_V = 0.1


def corner_params(corner, **changes):
    return params_for(os.path.join(CASES_DIR, f"model_params_{corner}.json"), **changes)


class Outcome:
    """Figures of one run and the checks that failed."""

    def __init__(self, name):
        self.name = name
        self.problems = []
        self.figures = []

    def check(self, ok, problem):
        if not ok:
            self.problems.append(problem)
        return ok

    def figure(self, text):
        self.figures.append(text)

    def finish(self):
        record(f"note.{self.name}", ", ".join(self.figures))
        assert not self.problems, "; ".join(self.problems)


def settle_time(bench, closed):
    """Time after closed from which every PFD error stays within the window.

    The lock point is the mean error of the last 150 edges of the run.
    """
    offset = (bench.origin_ps - bench.start_ps) * 1e-12
    errors = [(time + offset, error) for time, error in bench.plant.pfd_errors
              if time + offset >= closed]
    if len(errors) < 300:
        return None, None
    tail = [error for _, error in errors[-150:]]
    point = sum(tail) / len(tail)
    settled = None
    for time, error in reversed(errors):
        if abs(error - point) > LOCK_WINDOW_S:
            break
        settled = time
    return (None if settled is None else settled - closed), point


async def close_and_lock(bench, outcome, limit):
    """Run until lock or limit after the loop closes; the closing time, or None."""
    await bench.run(400e-6, until=lambda: bench.outputs.state >= TRACK)
    closed = bench.state_entry(TRACK)
    if not outcome.check(closed is not None, "the loop never closed"):
        return None
    await bench.run(limit, until=lambda: bench.outputs.state == LOCKED)
    return closed


async def judge_lock(bench, outcome, n, closed, settle=True, gain=True, window=True):
    """Lock flag, lock point and g after a lock, each against its limit.

    window=False prints the lock point without judging it, for builds whose
    band count is too short to meet the search's resolution.
    """
    locked_at = bench.state_entry(LOCKED)
    status = await bench.status()
    if outcome.check(locked_at is not None and status["lock"], "no lock"):
        outcome.figure(f"lock flag {(locked_at - closed) * 1e6:.2f} us after the loop closed")
    outcome.check(not status["fail"], "calibration failure flagged")

    vctrl = bench.vctrl
    outcome.figure(f"band {bench.outputs.band}, vctrl {vctrl:.3f} V")
    if window:
        outcome.check(LOCK_WINDOW_V[0] <= vctrl <= LOCK_WINDOW_V[1],
                      f"lock point {vctrl:.3f} V outside 0.40 to 0.75 V")

    if settle:
        settled, point = settle_time(bench, closed)
        if settled is None:
            outcome.check(False, "phase error never settled within 10 ps")
        else:
            outcome.figure(f"settled {settled * 1e6:.2f} us after the loop closed, lock point {point * 1e12:.1f} ps")
            outcome.check(settled <= SETTLE_LIMIT_S,
                          f"phase error settled {settled * 1e6:.2f} us after the loop closed, over 5 us")

    if gain:
        g = await bench.read(GAIN)
        ideal = ideal_gain(bench.params, n)
        error = g / ideal - 1
        outcome.figure(f"g error {error * 100:+.2f} %")
        outcome.check(abs(error) <= GAIN_TOLERANCE, f"g {error * 100:+.2f} % from the fitted gain")
    return status


async def judge_trim(bench, outcome):
    """Pump trim from the Kvco counts, against the band table's own Kvco."""
    band_trim = await bench.read(BAND_TRIM)
    high = await bench.read(KVCO_HIGH)
    low = await bench.read(KVCO_LOW)
    band = band_trim & 0x1F
    trim = (band_trim >> 8) & 0x7
    kvco = (bench.table.frequency(band, bench.vmid + KVCO_STEP_V)
            - bench.table.frequency(band, bench.vmid - KVCO_STEP_V)) / (2 * KVCO_STEP_V)
    product = bench.params["pump"]["trim_current_a"][trim] * kvco / NOMINAL_PRODUCT
    outcome.figure(f"Kvco counts {high} and {low}, trim {trim}, Icp*Kvco {product:.3f} of nominal")
    outcome.check(abs(product - 1) <= PRODUCT_TOLERANCE,
                  f"trim {trim} leaves Icp*Kvco at {product:.3f} of nominal")


def new_bench(dut, corner="typ", **changes):
    return LoopBench(dut, corner_params(corner, **changes))
