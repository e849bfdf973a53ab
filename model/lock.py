# ============================================================================
# lock.py                 lock transient with offset loop and LMS
# ============================================================================
"""Per-cycle run of the closed loop from the end of band search.

Each reference cycle: the PFD error of edge k is the loop's phase plus the
DTC's delay for code_k less r_k*Tvco, the pump adds Kq*e_k + Q0, the BBPD
decides the sign of e_k against its delayed clock, the offset loop moves
that delay one trim step, and the LMS moves g by -step*decision*x, where x
is r - rbar passed through the loop's error transfer 1 - H/N.
"""

import numpy as np

from .spur import ACCUMULATOR_SIZE, DTC_CODES, fraction_word
from .step import CycleLoop

LOCK_WINDOW_S = 10e-12
RUN_CYCLES = 1500
TRIM_MIDDLE = 32
TRIM_CODES = 64
MEAN_WEIGHT = 1.0 / 64

# LMS gear, as in the logic: the moves of g are tallied in whole steps, and
# the step halves, down to the last, whenever the net move over a block of
# tallied steps is zero or turns against that of the block before, or when
# a long run of updates tallies no step at all (near an integer channel).
LMS_FIRST_STEP = 2.0
LMS_LAST_STEP = 0.25
LMS_STEP_BLOCK = 4
LMS_QUIET_UPDATES = 512

# The offset loop moves the trim one step once its decisions lean this
# many either way, so it stays slower than the loop's own tail.
OFFSET_COUNT = 8

# A run of this many equal BBPD decisions means the error is outside the
# flop's range and carries nothing about g, so the LMS holds.
LMS_HOLD_RUN = 16


def run(loop, params, alpha, gain_preset, phase0, frequency_error, cycles=RUN_CYCLES, seed=1):
    """PFD errors e_k (s) and the final g of one lock transient."""
    pump = params["pump"]
    dtc = params["dtc"]
    bbpd = params["bbpd"]
    lsb = dtc["lsb_s"]
    inl = dtc["inl_s"]
    t_vco = 1.0 / (loop.ratio * loop.fref)
    generator = np.random.default_rng(seed)
    metastable = generator.random(cycles).tolist()

    filter_state = CycleLoop(loop.fref, loop.ratio, loop.kvco, loop.kq, loop.r, loop.c1, loop.c2,
                             offset=pump["offset_c"] * loop.kq / pump["gain_a"])

    # On a near-integer channel the loop tracks the slow ramp of r, so the
    # error holds only the part of r that the loop lets through.  The LMS
    # correlates against r filtered the same way, or g runs off there.
    shadow = CycleLoop(loop.fref, loop.ratio, loop.kvco, loop.kq, loop.r, loop.c1, loop.c2)
    shadow_phase = 0.0
    word = fraction_word(alpha)
    frozen = word == 0

    gain = gain_preset
    trim = TRIM_MIDDLE
    mean_r = 0.5
    accumulator = 0
    phase = phase0
    residue = 0.0
    code = 0
    previous = None
    last_decision = 0
    run_length = 0
    lean = 0
    step = LMS_FIRST_STEP
    pending = 0.0
    block_steps = 0
    block_move = 0
    last_block_move = 0
    quiet = 0
    errors = []
    for cycle in range(cycles):
        # PFD error of this edge
        error = phase + code * lsb + inl[code] - residue * t_vco
        errors.append(error)

        # BBPD against its delayed clock
        threshold = bbpd["offset_s"] + (trim - TRIM_MIDDLE) * bbpd["trim_step_s"]
        if abs(error - threshold) < 0.5 * bbpd["window_s"]:
            late = 1 if metastable[cycle] < 0.5 else -1
        else:
            late = 1 if error > threshold else -1
        lean += late
        if abs(lean) >= OFFSET_COUNT:
            trim = min(TRIM_CODES - 1, max(0, trim + late))
            lean = 0

        # regressor through 1 - H/N
        mean_r += MEAN_WEIGHT * (residue - mean_r)
        regressor = residue - mean_r + shadow_phase
        shadow_phase += shadow.advance(regressor)

        # LMS on the previous edge's decision, read one edge later; the run
        # ends at that decision, as the logic sees it
        if previous is not None:
            decision, paired = previous
            run_length = run_length + 1 if run_length and decision == last_decision else 1
            last_decision = decision
        if previous is not None and not frozen and run_length < LMS_HOLD_RUN:
            move = -step * decision * paired
            gain += move
            pending += move
            if abs(pending) >= step:
                block_move += 1 if pending > 0 else -1
                block_steps += 1
                pending = 0.0
                quiet = 0
                if block_steps == LMS_STEP_BLOCK:
                    if block_move == 0 or block_move * last_block_move < 0:
                        step = max(LMS_LAST_STEP, 0.5 * step)
                    last_block_move = block_move
                    block_move = 0
                    block_steps = 0
            else:
                quiet += 1
                if quiet == LMS_QUIET_UPDATES:
                    step = max(LMS_LAST_STEP, 0.5 * step)
                    quiet = 0
        previous = (late, regressor)

        # next residue and its code, set one edge ahead
        accumulator = (accumulator + word) % ACCUMULATOR_SIZE
        residue = accumulator / ACCUMULATOR_SIZE
        code = min(DTC_CODES - 1, max(0, int(round(gain * residue))))

        phase += filter_state.advance(error, frequency_error)
    return errors, gain


def lock_cycles(errors, lock_point, window=LOCK_WINDOW_S):
    """Cycles until every later error stays within window of the lock point, or None."""
    last = None
    for index, error in enumerate(errors):
        if abs(error - lock_point) > window:
            last = index
    if last is None:
        return 0
    if last >= len(errors) - 10:
        return None
    return last + 1


def lock_time(loop, params, alpha, gain_preset, phase0, frequency_error, seed=1):
    """Seconds from loop close to lock, or None when the run never holds."""
    errors, _ = run(loop, params, alpha, gain_preset, phase0, frequency_error, seed=seed)
    lock_point = -params["pump"]["offset_c"] / params["pump"]["gain_a"]
    cycles = lock_cycles(errors, lock_point)
    return None if cycles is None else cycles / loop.fref
