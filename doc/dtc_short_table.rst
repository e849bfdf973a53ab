============================================
DTC delay table from the superposition codes
============================================

1. Design
=========

The DTC start voltage is set by a binary capacitor DAC, and each bit adds its
own charge to the island. The 512-code delay table is therefore rebuilt from
codes 0 to 7 and every 8th code as

    delay(8a + b) = delay(8a) + delay(b) − delay(0),   a = 0 … 63, b = 0 … 7

The short bench (``benches/dtc.sp``) measures 78 codes in rising order: 0 to
7, every 8th code from 8 to 504, and the check codes 9, 12, 15, 31, 63, 127
and 255. The check codes are not needed for the rebuild and serve as its
check. ``scripts/dtc_post.tcl`` prints the largest difference between a
measured check code and its rebuilt delay as ``superposition_error_ps``, lists
each check code that differs by more than 0.10 ps, and takes ``range_ps``,
``lsb_ps``, ``inl_ps``, ``inl_harmonic_ps`` and ``dnl_max_ps`` from the rebuilt
table. The rebuilt table is written beside the delays as ``dtc_inl.txt``, one
line a code (code, delay in ps, INL in ps), for the blocks bench and the model.

The short bench keeps the clock period (5 ns), the six warm-up edges, the 25 ps
maximum step, the mark offsets and the load of the full bench. Its first run
warms up on three edges. In both benches ``out`` drives the four gates that it
drives in the loop. Because
its codes jump by 8, the marks and the code bits are piecewise-linear sources
that the control section fills from the first run's code 0 delay and LSB.

The full bench (``benches/dtc_full.sp``) measures all 512 codes in one
transient and is kept outside CI. Its post-processing runs with
``--measured``, so the figures come from the measured table, and every one of
its 441 codes outside the base is checked against superposition. This is the
check that superposition still holds, and it also lists single codes that
step apart from their neighbours.

2. Runs
=======

Every run below used the schematic netlist ``build/cells/dtc.spice``, written
by ``make netlists`` from ``cells/dtc/dtc.sch`` at commit 086896c, with the
bias cell feeding ``ibias``. The runs in this section and the next used the
earlier benches, which loaded ``out`` with a kit flip-flop and a kit buffer,
and the earlier short bench measured 82 codes (all of 9 to 15). Runs of the
present short bench are listed in section 5.

======  =====================  ===============  ==================================================
Run     Deck                   Corner           Command
======  =====================  ===============  ==================================================
F-typ   benches/dtc_full.sp    typ_1p20V_27C    ``tclsh scripts/rundeck.tcl``, then the post with ``--measured``
F-slow  benches/dtc_full.sp    slow_1p14V_125C  ``tclsh scripts/rundeck.tcl``, then the post with ``--measured``
S-typ   benches/dtc.sp         typ_1p20V_27C    ``signoff sim signoff/chargeramp.toml dtc --samples 0``
S-slow  benches/dtc.sp         slow_1p14V_125C  ``signoff sim signoff/chargeramp.toml dtc --samples 0``
S-fast  benches/dtc.sp         fast_1p26V_m40C  ``signoff sim signoff/chargeramp.toml dtc --samples 0``
======  =====================  ===============  ==================================================

3. Comparison
=============

The table below gives each figure from the full run's measured table, from
the same run rebuilt by superposition, and from the short run. The last row
is the largest difference between the short run's rebuilt table and the full
run's measured table over all 512 codes.

===========================  ========  ========  ========  ========  ========  ========  ========
Figure                       F-typ     F-typ     S-typ     F-slow    F-slow    S-slow    S-fast
                             measured  rebuilt   rebuilt   measured  rebuilt   rebuilt   rebuilt
===========================  ========  ========  ========  ========  ========  ========  ========
range_ps                     367.07    367.19    366.76    492.65    492.86    493.08    281.82
lsb_ps                       0.7183    0.7186    0.7177    0.9641    0.9645    0.9649    0.5515
inl_ps                       1.127     1.108     1.103     2.048     1.681     1.750     0.828
inl_harmonic_ps              0.581     0.588     0.599     1.086     1.067     1.045     0.486
dnl_max_ps                   0.178     0.269     0.258     0.966     0.345     0.375     0.499
superposition_error_ps       0.26      0.26      0.07      0.92      0.92      0.10      0.09
dtc_power_mw                 1.252     1.252     1.315     0.987     0.987     1.046     1.626
short against full, largest                      −0.43                         +0.92
===========================  ========  ========  ========  ========  ========  ========  ========

The largest INL harmonic moves by +0.018 ps at typical and by −0.041 ps at
slow between the full run's measured table and the short run. The INL at slow
falls from 2.05 ps to 1.75 ps because code 12 of the full run reads 0.92 ps
early, while the short run reads it on the line. Code 12 is also the largest
difference between the two runs at slow (next largest +0.29 ps at code 488).

The full runs' own check lists 32 codes at typical and 86 at slow that differ
from their rebuilt delays by more than 0.10 ps. At typical the largest are
codes 257 to 263 (−0.18 to −0.26 ps), because the step from code 256 to 257
is 0.54 ps. Apart from code 12 at slow, the others at both corners are
mostly codes above 270 whose low three bits are 5 to 7, at −0.11 to −0.27 ps.
Their
difference grows with the product of the coarse code and the low bits, as the
cross term of a smooth bow does, and a sum of bit weights cannot hold it. Over
all 441 checked codes the difference has a mean of −0.032 ps and a standard
deviation of 0.049 ps at typical, and −0.045 ps and 0.081 ps at slow (code 12
included). The short runs check 11 codes and find at most 0.07 ps at
typical, 0.10 ps at slow and 0.09 ps at fast.

At the codes that both benches measure, the short run at typical reads lower
than the full run by an amount that grows with the code, to 0.43 ps at
code 504 (an LSB 0.08 % lower). At slow the short run reads higher by up to
0.29 ps, with no such trend. A 120-edge run at typical with code 0 held gave
the same delay to 0.005 ps from edge 10 to edge 120, so the difference is not
a drift with time. It follows the code sequence (steps of 1 against steps of
8) and has not been traced further.

The power differs between the benches because the DAC bits switch in a
different pattern. In the full run bit 0 toggles at every edge, and in the
short run bit 3 toggles at most edges.

4. Run time
===========

The run times below were taken with ``/usr/bin/time`` on the shared 8-core
machine, with one ngspice thread a run and a load average of about 9 from
other jobs, so the wall-clock times are longer than the CPU times.

======  ===========  ======
Run     Wall clock   CPU
======  ===========  ======
F-typ   27 min 38 s  1496 s
F-slow  28 min 31 s  1539 s
S-typ   5 min 59 s   341 s
S-slow  5 min 23 s   281 s
S-fast  4 min 5 s    226 s
======  ===========  ======

The short bench simulates 95 clock periods (first run and measured run)
against 525 for the full bench, and its CPU time falls in about that ratio. It
does not meet the 2 minute target at any corner on this machine. The CPU time
of a run is set by the 25 ps maximum step, at about 2.5 s a period.

5. Present bench
================

The runs below used the present short bench with today's schematic
(``cells/dtc/dtc.sch`` unchanged since commit 086896c) and ``signoff sim
signoff/chargeramp.toml dtc --samples 0``, with the run folder given in the
table. Typical and fast ran side by side with ``-j 2``.

=======================  =============  ===============  ===============
Figure                   typ_1p20V_27C  slow_1p14V_125C  fast_1p26V_m40C
=======================  =============  ===============  ===============
run folder               final_typfast  new2_slow        final_typfast
range_ps                 366.94         492.89           281.90
lsb_ps                   0.7181         0.9646           0.5517
inl_ps                   1.204          1.862            0.900
inl_harmonic_ps          0.659          1.289            0.480
dnl_max_ps               0.308          0.495            0.262
superposition_error_ps   0.08           0.16             0.04
dtc_power_mw             1.308          1.039            1.619
wall clock               3 min 33 s     3 min 28 s       3 min 33 s
=======================  =============  ===============  ===============

Against the earlier short runs the INL is 0.10 ps higher at typical and fast
and 0.11 ps higher at slow, and the largest harmonic at slow rose from 1.05 to
1.29 ps. Two things changed that the rebuilt table can see: ``out`` now drives
about 8 um of gate instead of about 3 um, and the first run, which places the
marks, warms up on three edges instead of six. Every base code follows the
same code as before. Which of the two changes moved the figures has not been
separated.

Both decks were also run side by side at typical from copies of their
sign-off folders, with ``rusage`` added. The earlier deck took 26270 time
points and 282 s of CPU, the present one 24552 time points and 206 s. Most of
the saving is the flip-flop that no longer loads ``out``.
