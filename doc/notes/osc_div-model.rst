Oscillator and divider model
============================

1. Design
---------

``osc_div`` is the phase-domain oscillator and divider chain of the settling
run. It integrates the excess phase of the oscillator, ``dphi/dt = (f(v) -
fch) / fch`` with ``f(v) = c0 + c1 v + c2 v^2`` and ``fch = nratio fref``, and
counts the oscillator phase in reference cycles,
``w = fref (t - tfirst + phi) + 1``. Edge m fires where w crosses
``m - r_m / nratio`` with ``r_m = frac(acc1 + (m - 1) frac)``, so it is early
by r_m oscillator periods as the first-order accumulator makes it. Only that
edge is produced. A kit inverter and buffer drive ``div``.

The subcircuit is ``osc_div vctrl div vdd vss`` with the parameters below.

=======  =========  =======================================================
Name     Default    Meaning
=======  =========  =======================================================
fref     150e6      reference frequency (Hz)
nratio   30.25      N as a real number
frac     0.25       fractional part of N
c0       4.4475e9   oscillator curve, constant term (Hz)
c1       150e6      oscillator curve, linear term (Hz/V)
c2       0          oscillator curve, square term (Hz/V^2)
phi0     0          initial phase (s), positive puts the edges early
tfirst   10n        first edge with phi0 = 0, at least one reference period
acc1     0          residue of the first edge, ``preset / 2^16``
cport    0          capacitance of the oscillator's vctrl port (F)
iport    0          DC current that the vctrl port draws (A)
=======  =========  =======================================================

The loop bench passes the port load that it measures on the rf part at the
lock point as ``cport`` and ``iport`` (see the note "Pump sign errors after
the reference step"), so that vctrl in the settling run carries the same
capacitance and current as in the whole loop.

The node ``x<instance>.trigger_n`` falls through vdd/2 exactly at each edge of
the formula and ``x<instance>.phi`` holds the excess phase in ps. The delay of
the kit cells is ``div`` rising minus ``trigger_n`` falling at vdd/2, and is
measured in every run because it moves with the corner. The maximum time step
of a run must lie between 20 and 100 ps, the range that was checked.

2. Results
----------

``benches/tb_osc_div.sp`` holds vctrl at 0.6 V, where f = fch, with
``nratio = 30.25``, ``frac = 0.25``, ``acc1 = 0.125``, ``c1 = 150e6`` and
``c2 = -20e6``, for 400 reference cycles, then at 0.61 V and 0.59 V for 60
cycles each. The results below are from that deck at typical.

=========================  ===========  =====================================
Figure                     Value        Note
=========================  ===========  =====================================
osc_div_delay_ps           70.178       kit cells, edge 1
osc_div_max_error_ps       0.467        edge 178 of 398, nominal run
osc_div_model_error_ps     0.496        ``trigger_n``, same edge
osc_div_drift_error_ppm    0.028        drift 278 ppm at -10 mV
osc_div_steps              111630       400 cycles, 24 s of analysis
=========================  ===========  =====================================

In the runs at +10 mV and -10 mV the largest errors were 0.059 ps and
0.055 ps, so the 0.05 ps aim is missed there by a few fs and at edge 178 by
0.4 ps.
