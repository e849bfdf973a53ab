Logic bench: the gain loop moves g on one-sided decisions
=========================================================

1. Failure
----------

With the offset loop off (``control.offset_enable`` = 0) the static offset
between the pump's balance point (7.7 ps in the plant, typical file) and the
BBPD's clock leaves every decision at the same value. In the logic bench the
gain loop then moved g from +1.75 % to −6.84 % of the fitted gain in 15 us at
N = 30 + 1/150, and from +1.74 % to −8.53 % at N = 30 + 1/256, for a BBPD
offset of +2 ps and of −2 ps alike (cases ``offset_off_*``). At N = 30 the
gain loop is frozen and g did not move.

2. Cause
--------

``rtl/lms.sv`` adds ±(r − r̄)/64 to its correlation on every divided edge
and steps g when the sum passes ``LMS_THRESHOLD``, then clears the sum. With
a constant decision the sum is a running integral of r − r̄. For a slow
ramp of r the low-pass mean lags, so r − r̄ holds one sign for most of the
ramp and swings back only at the wrap. The sum passes the threshold several
times on the long side and is cleared each time, while the short swing at
the wrap gives at most one step back, so g walks in one direction.

3. Fix
------

The gain loop in ``rtl/lms.sv`` now holds while the decision has kept one
value for 16 divided edges, as the model's does, because such a run says
the error is outside the flop's range and carries nothing about g. The four
cases pass (g ends where it was preset, +1.75 % and +1.74 %). The attempts
are in the note on the LMS misses.
