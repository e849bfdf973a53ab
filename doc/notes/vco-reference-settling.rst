Oscillator settling behind the gate reference
=============================================

1. Failure
----------

With the first version of the in-cell gate reference (250 uA in MR1 and MR2,
2 pF on ``vgate``), the testbench ``benches/tb_vco_settle.sp`` gave
``settle_khz`` = 3467 at typical, against 225 kHz with the gates on ``vdd``.
The frequency fell by 3.5 MHz between 5 ns and 20 ns after the kick and was
steady from about 20 ns (run with ``tclsh scripts/rundeck.tcl
benches/tb_vco_settle.sp typ_1p20V_27C build/settle_typ``).

2. Cause
--------

As the swing builds up, the varactor gates take up charge (see
``vco-bias-settling.rst``), and it returns through RB1 and RB2 and now also
through the reference stack. Probed in the testbench, ``vgate`` dipped by
38 mV within 1 ns of the kick and recovered with a time constant of about
1.5 ns. The beta multiplier's nodes ``pref`` and ``nref`` stayed within
1 mV, so the stack's own impedance sets the recovery.

3. Fix
------

The stack now carries 500 uA (MPR m 20, MR1 and MR2 at W 56 um) at the same
current density, so ``vgate`` keeps its level, and CR is cut from 2 pF to
0.5 pF, which still filters the second harmonic. A shortened copy of the
testbench (26 ns, reference frequency at 22 ns, run folder
``build/settle_short_typ``) gave the errors below at typical.

==========  ================
Window      Error (MHz)
==========  ================
5 ns        1.29
7 ns        0.50
9 ns        0.19
11 ns       0.08
13 ns       0.03
==========  ================

4. Open
-------

The error from 5 ns is still above the 225 kHz of the gates on ``vdd`` and
far above 20 kHz. A stage with a low output impedance on ``vgate``, for
example a flipped voltage follower referred to ``vstack``, would return the
gate charge as fast as RB1 and RB2 allow. It has not been designed or run.
Until then the loop bench's all-transistor run, which starts in lock, should
start the oscillator at least 10 ns before its first counted edge.

The stack now carries 1 mA at the same density and CV is smaller, which
brings the error at 5 ns near 15 ppm at typical (``vco-start-up-drift.rst``).
