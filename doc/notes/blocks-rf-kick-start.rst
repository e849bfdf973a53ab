ISF kicks during the start-up drift
===================================

1. Failure
----------

The first kick run of the ``blocks`` bench (typ_1p20V_27C, schematic) gave an
ISF whose samples alternated between neighbours by up to 0.4, where the ISF
of an LC tank is smooth. The kicks alternate in sign, so a bias common to
every phase step shows up in exactly that way once each step is divided by
its kick's sign.

2. Cause
--------

The first kick came at 2.5 ns, and the fit of the edge times started six
periods earlier, at about 1.2 ns. Over that stretch the oscillator was still
settling from start-up (4.500 GHz at 1.3 ns, 4.506 GHz from 2.2 ns on). The
fit models the frequency as a quadratic in the cycle count, which cannot
follow that settling, so the misfit landed in the phase steps. Dropping the
first two kicks from the same run moved the later steps by up to 0.4 ps.

3. Fix
------

The kicks now start at 3.5 ns, so the fit starts after the frequency has
settled to within 0.1 MHz. The ISF of the next run was smooth, with an rms
of 0.7315 and a mean of 0.0042. Leaving out 2 or 3 periods after each kick
changed the rms by less than 0.3 % on the earlier check runs, so the
amplitude's recovery is not what biased the steps.
