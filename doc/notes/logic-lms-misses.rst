Logic: gain loop misses in the logic bench
==========================================

1. Failures
-----------

Six cases of the logic bench (``make -C tb logic``) failed with the first
gain loop in ``rtl/lms.sv``. The four ``offset_off`` cases at N = 30 + 1/150
and 30 + 1/256 walked g from +1.75 % to -6.84 % and from +1.74 % to -8.53 %
of the fitted gain. ``near_integer_4g5001`` had no lock flag 25 us after the
loop closed, with g at +0.83 %. ``band_edge_above_8_fast`` declared lock
3.44 us after the loop closed with g still 14.4 % low.

2. Cause
--------

The gain loop kept correlating while every decision had the same value,
which is a running integral of r - rbar and walks g on a static offset
between pump and BBPD (design review, finding 3). The gear moved after
three reversals of single steps, which noise gives early on ordinary
channels and which the wraps of r give too rarely near an integer. Lock
was then taken from the last gear alone.

3. Fix
------

The gain loop now holds while the decision has kept its value for 16
edges. Its moves are counted in blocks of steps, and the step shrinks when
the net move of a block is zero or turns against that of the block before,
or after 512 updates without a step. One more such event in the last gear
sets ``settled``, which ``lock_detect`` waits for. ``model/lock.py`` follows
the same rules.

4. Attempts
-----------

Each attempt below was a full run of the logic bench (cocotb on Icarus,
typical parameter file unless the case names a corner).

The attempts and their failing cases are listed in the table below.

=======  ============================================  ========  ===========================================
Attempt  Gain loop rule                                Failures  Cases still failing, figure
=======  ============================================  ========  ===========================================
0        first design, 3 reversals a gear              6         the six above
1        hold after 16 equal decisions, gear on a      2         ``fraction_1_150_gain_high`` (lock with g
         block of 32 updates with a reversed or zero              +4.22 %), ``offset_on_1_256_plus_2ps``
         net move, lock at the last gear                          (lock with g +1.74 %)
2        as 1, zero net move only after 16 blocks in   2         ``fraction_1_150_gain_high`` (lock with g
         a row, lock after one more shift in the                  +4.22 %), ``offset_on_1_256_minus_2ps``
         last gear                                                (no lock in 20 us, g +0.13 %)
3        blocks of 8 steps of g (reversed or zero net  0         none
         move), 512 updates without a step
4        as 3 with blocks of 4 steps (kept)            0         none
=======  ============================================  ========  ===========================================

Attempts 1 and 2 failed because a block of updates between two wraps of r
holds only noise at N = 30 + 1/150 (a wrap every 4.7 blocks), so the
single small moves of those blocks reversed the gear early. In attempt 2 a
quiet block reset the reference for a reversal, so the bursts at each wrap
swung g by 4 % at the first gear at N = 30 + 1/256. Counting the block in
steps of g removes both. Attempt 3 passed with lock flags up to 19.65 us
after the loop closed (``offset_on_1_256_minus_2ps``), close to the 20 us
that the case allows. Attempt 4 brought that case to 14.53 us.

5. Figures of the kept design
-----------------------------

The cases that were misses gave the figures below in attempt 4.

============================  =============================================
Case                          Figure
============================  =============================================
``offset_off_1_150_*_2ps``    g +1.75 % preset, +1.75 % at end
``offset_off_1_256_*_2ps``    g +1.74 % preset, +1.74 % at end
``near_integer_4g5001``       lock flag set, g +5.00 % preset, +2.84 % after
                              25 us
``band_edge_above_8_fast``    lock flag 7.28 us after the loop closed, g
                              -0.28 %
============================  =============================================

Lock flags of the other cases spanned 4.3 to 16.2 us after the loop closed
before the change and 4.3 to 15.0 us after it. The phase error still
settled within 3.2 us in every case that judges it.
Near an integer g reaches the last gear by the quiet rule while it is still
2.8 % off, so the calibration there finishes over many wraps after lock.

The model's lock time changed with the same rules as listed below. It was
taken from ``evaluate`` in ``model/blocks.py`` with the typical, slow and
fast parameter files under ``tests/cases``.

==========  =================  =================  =================  =================
Corner      Worst, before      Worst, after       Ordinary, before   Ordinary, after
==========  =================  =================  =================  =================
typical     5.45 us            3.73 us            3.23 us            3.27 us
slow        9.19 us            9.19 us            4.61 us            3.81 us
fast        9.19 us            9.17 us            4.39 us            4.27 us
==========  =================  =================  =================  =================

The worst channel is N = 30.0037 in every row.
