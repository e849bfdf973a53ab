Logic: false loss of lock from one offset-loop step
===================================================

1. Failure
----------

At slow, with the flop's own figures from the blocks bench (offset
+4.94 ps at trim 32, 1.046 ps a trim code, latency 733 ps), 0.5 ps rms white
jitter on the DTC edges alone and no metastable window, the shipped ``ctrl``
lost lock twice in 500 us at N = 29.7, while the phase error stayed within
about 1 ps (``python3 tb/cocotb/run_logic.py lock_held_slow``, model plant,
lock rule of one window). Each time the sequencer went to ``RECOVER`` and ran
band search again. The logic bench had not shown it, because its parameter
files give the flop 0.375 ps a code, 0.85 ps of edge jitter and a 1 ps
metastable window at every corner.

2. Cause
--------

In the last gear the offset loop steps ``btrim`` after an excess of 64
decisions, so in lock it dithers between two codes. At slow one code moves
the flop's threshold by about twice the jitter at the flop: a printed trace
of each window (a display in a copy of the harness, not kept) showed the
code below the balance point giving 4 to 8 ones in 64 and the code above it
about 38 to 45. A window spent wholly at the lower code falls outside
32 +- 28 (61 ones or more, or 3 or fewer), which the one-window rule read
as a loss of lock. A quieter flop trips more often: with 0.1 ps of jitter
the same case lost lock 3 times at slow and 3 times at typical, and 0 at
fast (runs by hand with the jitter changed in the case, not kept).

The dither turns the count over within about one window: after a step the
vote restarts at 0, and 64 more decisions of the same sign step ``btrim``
back. Two windows in a row on the same side both outside 32 +- 28 need an
excess of about 116 in 128 decisions, which the offset loop's own steps do
not leave.

3. Fix
------

``lock_detect`` ends lock only when two windows in a row (``LOSS_WINDOWS``)
are each outside 32 +- 28 on the same side. The lock rule, the offset loop
and the LMS are unchanged. Results with the fix (``make -C tb logic``, model
plant, cases ``lock_held_typ``, ``lock_held_slow`` and ``lock_held_fast``,
each at N = 29.7 with its corner's flop figures):

=========  ======  ===========================  ===============================
Corner     Losses  Largest imbalance, one       Largest imbalance reached by
           in      window in lock               two windows in a row on one
           500 us                               side
=========  ======  ===========================  ===============================
typical    0       27                           14
slow       0       30                           15
fast       0       21                           15
=========  ======  ===========================  ===============================

With the jitter changed by hand to 0.1, 0.25 and 0.85 ps (not kept) there
was no loss at any corner; one window reached 32 at 0.1 and 0.25 ps, and two
windows in a row on one side at most 17. Every other case of the logic bench
printed the same figures as before the change.

A real loss is still caught. The new case ``lost_lock_drift`` (typical)
drifts the oscillator 3.25 % against its band table over 1 ms, until band 15
cannot reach the channel with vctrl at 0 V: lock ends 1 us after that point,
band search picks band 8 and the loop relocks 72.4 us after the loss. The
same case passes with the one-window rule (lock ends 1 us after the same
point), and fails with the loss statement of ``lock_detect`` made dead in a
copy ("lock never lost"). ``lost_reference`` and ``stopped_divider`` print
the same figures as before.

4. Status
---------

Mended. The rule now sees a steady slip only while a run of equal decisions
holds two whole windows: a run lasts f / (2 x df) reference cycles, so a
steady offset df of the oscillator above about 12 to 18 MHz (4.5 GHz) is not
seen, where one window saw up to about 18 to 36 MHz. A drift passes through
the small offsets first and is caught there, as ``lost_lock_drift`` shows;
a sudden jump of the oscillator past its band's reach by more than that is
not. Above about 36 MHz neither rule sees a slip, because the ones count of
every window is then near 32; a frequency count in lock would close that,
and is not built.
