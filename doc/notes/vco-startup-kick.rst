Oscillator start-up kick across the coil
========================================

1. Failure
----------

The first version of the ``vco`` bench started each transient with
``.ic v(tankp)=0.9 v(tankn)=0.4``. The operating point then holds 0.5 V across
the coil, whose only DC element is 2.8 ohm of winding resistance, so about
180 mA flowed in it. Once released, that current drove the tank nodes to
3.6 V and -0.9 V, and ngspice stopped with "timestep too small" on the
highest band.

2. Fix
------

The kick is now 60 mV across the coil around a common mode of 0.6 V. This
stores about 20 mA in the coil, which starts the tank close to its settled
amplitude, so the frequency can be read from the fourth period on. The
testbench ``tb_vco`` uses a 4 mV kick instead, to see the small-signal growth.
