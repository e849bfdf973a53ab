Oscillator loop gain at the slow corner
=======================================

1. Failure
----------

With a 40 um cross-coupled pair the ``vco`` bench gave frequencies for every
band at the slow corner, but the testbench ``tb_vco``, which starts the tank
from a 4 mV kick, showed the oscillation dying away on band 0 at
vctrl = 0.30 V (envelope growth -0.18 per ns). The large kick of the bench had
hidden it for the few nanoseconds that it runs. An AC run of the biased tank
at that corner gave gm = 15 mS for the pair against a tank conductance of
6.2 mS, a loop gain of 1.2 before the drop in current at 1.14 V.

2. Cause
--------

On band 0 the tank runs near 3.9 GHz, where the coil alone is only about
210 ohm differential. The PMOS current source also lost 20 % of its current
at 1.14 V and 125 C, because its Vsd was only 0.45 V.

3. Fix
------

The pair is now 160 um wide at 0.13 um (ng = 80), which moves it towards
moderate inversion (gm 19 mS at 1.7 mA at slow, loop gain 1.5), and the PMOS
mirror units are 20 um wide for a lower Vdsat. The fixed capacitor was
reduced to recentre the bands. ``tb_vco`` is kept as the check of start-up
margin, and runs at every corner outside sign-off.
