Operating point of the all-transistor run at typical
====================================================

1. Failure
----------

In the baseline run at typical after the divider start fix (``signoff sim
signoff/chargeramp.toml loop --corner typ_1p20V_27C --out
build/signoff/base-typ``, schematic) the all-transistor run ``xtor`` stopped
in its operating point. Dynamic gmin, true gmin and source stepping all
failed ("Transient op failed, timestep too small") after 91 s. The whole
loop's operating point had solved without stepping at the held run's
0.58743 V (``xtor_op``, 68.9 s), and the held run ran through. The
all-transistor run starts at 0.59804 V, 10.6 mV higher, where the held run's
frequency error (-498.6 ppm) puts the channel. No row of the all-transistor
run was printed.

2. Cause
--------

Not traced to one device. The whole loop's operating point is found only
from nearby starting values, as at slow and fast (see the note "Operating
point of the all-transistor loop"), and the 10.6 mV between the two starts
is enough to lose it at typical. The bench chose the ``.nodeset`` fallback
only from the solve at the held run's voltage.

3. Fix
------

Where the all-transistor run fails in its operating point and the held run
needed no ``.nodeset``, the run is repeated once with every node of the held
run's own operating point (``xtor_op.raw``) as ``.nodeset``, the nodes under
``.ic`` left out. The first log is kept as ``xtor_whole.log``. A failure of
any other kind, or with ``.nodeset`` lines already in the deck, still stops
the bench.

The fix was tried by hand on the deck of ``base-typ``, cut to 12 ns
(``build/exp-typ/e2.sp``, schematic). The operating point solved at once,
without any stepping. The first DTC edge came at 9.9716 ns, 1.1 ps ahead of
where the held run's edge falls when moved to the channel frequency
(9.9727 ns), so the DTC latch kept the held run's state. A latch in its other
state moves that edge by about 250 ps. The reference edge seen by the PFD
came at 9.9805 ns, 8.9 ps after the DTC edge, where a start 5 ps early of
the -3.90 ps lock point puts it. The whole run with the fix was not
completed in the bench, so no all-transistor row at typical comes from it
yet.

4. Run whose start solved by source stepping
--------------------------------------------

In the run with the decks side by side (``build/signoff/new-typ``, typical,
schematic) the all-transistor run's operating point at 0.59814 V failed both
gmin steppings and solved by source stepping, so the fix above was not used.
The run then failed its rows. The divider counted 30 in every cycle while
the logic chose 31 in cycles 1, 5 and 9 (``xtor_count_errors`` 3), and the
phase error stood -225 ps from the lock point in cycle 1 and -584 ps in
cycle 10, one oscillator period more at each missed count (``xtor_locked``
0, ``xtor_model_gap_ps`` 424.4). The held run before it, solved without
source stepping, gave edges within 0.04 ps of the baseline's. Whether the
source-stepped start left the prescaler or its modulus control in another
state, or the swallow fails at typical on this tree, is not traced.
