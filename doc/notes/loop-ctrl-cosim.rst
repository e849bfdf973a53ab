Loop bench: ctrl logic in the all-transistor run
================================================

1. Design
---------

The all-transistor runs of the loop bench (the two held runs and the run
with the reference) were changed to take the whole ``ctrl`` block in
d_cosim through ``loop_cosim``, in place of the accumulator alone. The
wrapper was compiled with ``LOCKED=1`` and the settling run's preset and g,
so the offset loop and the LMS start in their finest gear and read the
core's own ``bbq``. The settling run kept the accumulator.

The wrapper's vectors are listed below.

========  ======================================
Vector    Nodes, top bit first
========  ======================================
``in``    ``bbq rst_n div ref_in``
``out``   ``code8..0 p3..0 btrim5..0``
========  ======================================

Every output drives its pin through a ``sg13g2_buf_1``. ``en``, ``vstep``,
``hold`` and ``trim`` stay on tie cells, because ``loop_cosim`` does not
carry them.

2. Reset
--------

Icarus sees no edge on ``rst_n`` when the source is low from time 0, so the
asynchronous resets of ``ctrl`` never fire and ``code`` and ``btrim`` stay
unknown. The reset source of these runs therefore starts high, falls at
0.1 ns and is released at 2.05 ns (``pwl(0 vdd 0.1n vdd 0.15n 0 2n 0 2.05n
vdd)``). A 30 ns logic-only ngspice deck with this source showed 0 or 1.2 V
on every ``code``, ``p`` and ``btrim`` bridge output, and ``btrim`` 32.

3. Trace failure
----------------

``loop_cosim`` prints ``lms_trace t_ps=... gain=... btrim=...`` at every
divided edge. In the bench logs each record follows ngspice's progress text
(``Reference value : ...``) on the same line, and the first record, at
0 ps, reads ``gain=x btrim=x`` because the reset has not yet been asserted.
The first parser failed on that record and stopped the bench after the
all-transistor simulation, so no ``xtor_`` figure was printed.

The parser must read a record anywhere in a line and skip records before the
reset is released (2050 ps), while an unknown value after that point or a
record cut short still fails. The change was withdrawn from the bench for
this run, and the fixed parser has not yet been run in the bench.

4. Results
----------

The figures below are from ``signoff sim signoff/chargeramp.toml loop
--corner typ_1p20V_27C`` with the change in place (schematic netlist).

=========================  =========================================
Figure                     Value
=========================  =========================================
settle_locked              1
model_error_pct            4.77
held run A                 4.535705 GHz at 0.54680 V (-395.5 ppm)
held run B                 4.537428 GHz at 0.55767 V (-15.9 ppm)
g and btrim, held run A    19098 and 32 at 9504 ps
xtor counts                31 30 30 30 31 30 30 30 31 30 30
xtor moduli                31 30 30 30 31 30 30 30 31 30 30
=========================  =========================================

The fixed parser, run by hand on the log of the run with the reference,
gave the g and ``btrim`` below at each divided edge from 9504 ps to
82893 ps.

======  ==================================================================
Value   Per divided edge
======  ==================================================================
g       19098 (6 edges), 19082 (4 edges), 19066 (2 edges)
btrim   32 on all 12 edges
======  ==================================================================
