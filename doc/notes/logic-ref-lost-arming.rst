Logic: lost-reference flag at reset
===================================

In the first run of ``ctrl_cosim`` with ``LOCKED`` set, the sequencer left
``TRACK`` for ``RECOVER`` 70 ns after reset and asserted ``hold``. The
divided domain leaves reset with ``rst_n``, but the reference domain leaves
it two reference edges later through its reset synchroniser. The reference
watch saw four divided edges with no change of the reference's gray count
and raised ``ref_lost``.

The watch in ``lock_detect`` now arms on the first change of that count. In
the same run the sequencer stayed in ``TRACK`` and declared lock after
0.9 us with a random ``bbq``. A reference that never starts is still held,
because the sequencer then never leaves its reset state.
