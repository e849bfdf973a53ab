Logic bench: no lock flag near an integer channel
=================================================

1. Failure
----------

At 4.5001 GHz (N = 30 + 44/65536, r wraps every 9.9 us) with g preset 5 %
high, the logic bench saw no lock flag 25 us after the loop closed (case
``near_integer_4g5001``). No failure was flagged and g had come to +0.83 %
of the fitted gain, so the gain loop itself moved the right way.

2. Cause
--------

``lock_detect`` declares lock only once the gain loop reports ``settled``,
which is its last gear or a frozen loop. The gear moves after three
reversals of the step direction. Near an integer the BBPD carries little
about g between wraps, so reversals are rare. In a scratch run of the same
case, read every 5 us, the gear was 0 at 10 us after the loop closed, 1 at
15 us and 2 only at 50 us, while g moved between −2.1 % and +3.1 % of the
fitted gain.

3. Fix
------

The step in ``rtl/lms.sv`` now also shrinks after 512 updates with no step,
so the last gear is reached on a channel this close to an integer. The case
passes (lock flag set, g 2.84 % off 25 us after closing, still converging
over later wraps). The attempts are in the note on the LMS misses.
