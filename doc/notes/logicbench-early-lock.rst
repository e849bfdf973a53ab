Logic bench: lock declared with g far off
=========================================

1. Failure
----------

At the fast corner's parameters (LSB 0.5522 ps, so the preset g is about
21 % low) and N = 29.9717, half a count over band 8 at the search voltage,
the lock flag rose 3.44 us after the loop closed while g was still 14.4 %
low (case ``band_edge_above_8_fast``). The same start at N = 30 + 1/3 locked
with g within 0.4 % (``cold_start_fast``).

2. Cause
--------

The gain loop shifts gear after three reversals of its step direction, and
``lock_detect`` takes the last gear as settled. At a fraction of 0.97 the
residue wraps every 33 reference cycles, and the early decisions, taken
while the error is many picoseconds large, reverse often. In a scratch run
of the same case, read every 2.5 us, the gear was already 3 at 2.5 us with
g 18 % low. In the finest gear (¼ code a step) g then took until about
12.5 us after the loop closed to come within 1 %. The BBPD's ones density
stays near ½ throughout, because the DTC's sawtooth error is symmetric, so
it does not hold the lock flag back.

3. Fix
------

The gain loop now counts its moves in blocks of four steps and shrinks the
step only when a block's net move is zero or reverses the last one, and g
counts as settled only after one more such event at the finest step. The
case passes (lock 7.28 us after closing, g 0.28 % low). The attempts are in
the note on the LMS misses.
