Model loop gain above the plan
==============================

1. Finding
----------

With the typed-in typical figures the model's bandwidth is 1.90 to 2.09 MHz
over the channel set, against the plan's 1.5 MHz and the specification's
upper limit of 2.2 MHz. The untrimmed loop at N = 30.25 (0.301 fC/ps,
165.1 MHz/V) gives 2.23 MHz from ``python3 -m model.loop``.

2. Cause
--------

The pump trim is chosen so that the DC current times the counted Kvco is
nearest 220 µA × 150 MHz/V. The pump's charge gain from detector-and-pump
pulses is 0.301 fC/ps (301 µA), 35 % above its DC current of 223 µA, because
of its switching (review of the first loop, L3). The trim removes the Kvco
error but not that ratio, so every channel runs with about 35 % more loop
gain than the plan.

3. Fix
------

None is made in the model, which follows the sequencer's rule. Either the
sequencer's target product uses the charge gain (a target of 163 µA of DC
current times 150 MHz/V at this ratio), or the pump's switching is mended so
that its charge gain meets its DC current. Until then the margin to
2.2 MHz is about 5 % at typical, and the slow and fast corners must be
read from their own parameter files.
