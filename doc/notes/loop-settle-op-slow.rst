Settling run without an operating point at slow
===============================================

1. Failure
----------

In the first CI run of this work (clean clone, schematic) the loop bench
stopped at the slow corner before its settling run: the operating point of
``settle_first`` failed under dynamic gmin, true gmin and source stepping
("Transient op failed, timestep too small"). Band 22, a lock point of
0.6215 V and a DTC gain of 223.3 codes a period had been found, and the
deck held vctrl and the filter's C1 node at 0.6215 V and both PFD flops
reset with ``.ic``. The same bench's settling run had solved at slow with the
previous pump. Every loop row is therefore unmeasured at slow.

2. Cause
--------

Not traced. The settling deck is the first one of the bench that carries the
make-before-break pump at slow: its new switch drivers and the cascodes that
``hold`` switches off add high-impedance nodes between the current sources
and the switches. The all-transistor runs get their operating point from the
two halves of the loop as ``.nodeset`` when the whole solve fails; the
settling run has no such fallback.

3. Fix
------

Open. The next step is the same fallback for the settling deck, with the
detector-and-pump half solved alone at the deck's ``.ic`` and its nodes
passed as ``.nodeset``.

4. Coarse scan at slow with the split varactor
----------------------------------------------

With the split varactor the bench now stops before the settling run. The
coarse band scan runs the rf part alone at three bands, and at slow one
band's operating point fails under gmin, source and transient stepping:
without a start for the CMOS dividers band 31's transient solve had not ended
after 25 minutes; with the dividers' start as ``.ic`` band 0 failed its first
time point; with it as ``.nodeset`` band 16 failed, with ngspice naming the
varactor's isolation diode (``xrf.xvco.xdiso``). The same decks solve at
typical and fast, and the blocks and oscillator benches solve at slow. Open:
the loop's rf decks need the operating point that the oscillator bench
finds, passed as ``.nodeset``, or a start for the isolated p-well.
