Varactor gate lift during the vco bench's ramp
==============================================

1. Failure
----------

To read every band at many control voltages within the bench's time, the
``vco`` bench ramps vctrl across the window in each band's transient and
reads one frequency per period. On band 16 at typical the first ramped
curve lay up to 14 MHz below a set of static runs (one operating point per
vctrl, read after 2.5 ns), with the largest error in the middle of the
window.

2. Cause
--------

The ramp pushes current through the varactors' channel-to-gate capacitance
into the gate nodes. It returns through RB1 and RB2 (0.4 kOhm) and the
reference stack, so ``varp`` and ``varn`` rise by about 60 mV while the ramp
runs (0.19 V/ns) and the varactors see less bias than vctrl alone implies.
With the gates on ``vdd`` the lift was smaller, because only RB1 and RB2
carried it.

The start-up kick added a second error. An ``.ic`` of 0.63 and 0.57 V puts
the tank's common mode 0.14 V above the running level of ``ct``, and the
step couples through CC1 and CC2 into ``vgate``, which dipped by 65 mV and
took several nanoseconds to recover.

3. Fix
------

The bench keeps the mean of ``varp`` over each period. The post moves each
period's vctrl down by the rise of that mean over its value in the first
period, which ends before the ramp starts, so every frequency is referred
to the static gate bias. The kick is now centred on 0.46 V (0.49 and
0.43 V).

On band 16 at typical, the corrected curve from a 0.19 V/ns ramp lay within
-2.8 to +0.8 MHz of the static runs at 0.30, 0.41, 0.52, 0.63, 0.74 and
0.85 V, where the uncorrected one was up to 14 MHz low. The figures come from
``build/signoff/vco_typ2`` (ramp) and a diagnostic deck of static runs that
was not kept. The sign-off deck ramps at 0.24 V/ns to stay near 5 minutes a
run, and its check against the same static runs is given in
``vco-design.rst``.
