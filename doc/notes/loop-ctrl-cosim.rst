Loop bench: ctrl logic in the all-transistor run
================================================

1. Design
---------

The all-transistor runs of the loop bench (the held runs and the run with
the reference) take the whole ``ctrl`` block in d_cosim through
``rtl/loop_cosim.sv``, in place of the accumulator alone. The settling run
keeps the accumulator. ``compile_ctrl`` in ``scripts/characterise.tcl``
builds the wrapper with ``LOCKED=1`` and the settling run's preset and g, so
the offset loop and the LMS start in their finest gear and act on the
decisions of the core's own BBPD (``bbq``). The start trims are the bench's
tied values (pump trim 4, ``btrim`` 32).

The wrapper's vectors are listed below. d_cosim puts the first node of a
list on the top bit.

========  ================================================
Vector    Nodes, top bit first
========  ================================================
``in``    ``bbq rst_n div ref_in``
``out``   ``code8..0 p3..0 btrim5..0`` (19 bits)
========  ================================================

Every output drives its pin through a ``sg13g2_buf_1``, and ``btrim`` now
reaches the BBPD's trim pins from the logic. ``en``, ``vstep``, ``hold`` and
the pump trim stay on tie cells, because ``loop_cosim`` does not carry them.
The wrapper is narrowed from ``ctrl_cosim`` because ngspice hangs at time 0
with a 33-bit d_cosim vector.

2. Reset
--------

The reset source of the all-transistor runs starts high, falls at 0.1 ns and
is released at 2.05 ns (``pwl(0 vdd 0.1n vdd 0.15n 0 2n 0 2.05n vdd)``).
This source was adopted after an all-transistor run in which Icarus saw no
edge on a ``rst_n`` that was low from time 0, so the asynchronous resets of
``ctrl`` never fired and ``code`` and ``btrim`` stayed unknown. Note that a
60 ns logic-only deck (``build/ctrl_probe``, typ_1p20V_27C) with a source
low from time 0 gave known g and ``btrim`` from the first divided edge, so
that failure was not reproduced there. With the source above the same deck
gave 1.2 V on ``btrim5`` and g 19098 and ``btrim`` 32 at every divided
edge.

3. Calibration trace
--------------------

``loop_cosim`` prints ``lms_trace t_ps=... gain=... btrim=...`` at every
divided edge while ``rst_n`` is high. ``measure::lms_trace`` reads these
records from the log of the run with the reference by the rules below.

* A record is read from wherever it starts to the end of its line, because
  it follows ngspice's progress text (``Reference value : ...``) on the same
  line.
* Records before the release (2050 ps) are dropped, because the reset source
  is high at time 0 and the first records read x.
* An unknown value after the release, a record cut short or followed by
  other text, times out of order, or no record after the release stop the
  bench.

The bench prints one line for each record (``xtor divided edge  7  49.614 ns
g 19082  btrim 32``) and the figures below with the run's other figures.

====================  ============================================
Figure                Meaning
====================  ============================================
``xtor_g_first``      g at the first divided edge after the reset
``xtor_g_last``       g at the last divided edge of the run
``xtor_btrim_first``  ``btrim`` at the first divided edge
``xtor_btrim_last``   ``btrim`` at the last divided edge
====================  ============================================

g is the register value, in 1/64 of a DTC code per oscillator period.

4. Results
----------

The figures below are from ``signoff sim signoff/chargeramp.toml loop
--corner typ_1p20V_27C --out build/signoff/ctrl-typ`` (schematic netlist,
47 min). The accumulator column repeats the datasheet's typical figures,
from the same bench with the accumulator alone in d_cosim.

=========================  ===========  ==========
Figure                     Accumulator  ctrl
=========================  ===========  ==========
``settle_locked``          1            1
``model_error_pct``        4.77         4.77
``xtor_locked``            1            1
``xtor_error_max_ps``      7.88         8.604
``xtor_count_errors``      0            0
``xtor_sign_errors``       0 of 10      0 of 10
``power_mw``               24.04        24.044
``icp_run_ua``             229.5        229.4
``xtor_model_gap_ps``      2.19         2.910
``xtor_g_first``           not printed  19098
``xtor_g_last``            not printed  19066
``xtor_btrim_first``       not printed  32
``xtor_btrim_last``        not printed  32
=========================  ===========  ==========

The trace of the run is given below. g took two steps of a quarter code
(16) and ``btrim`` kept its start value, because in the locked gear the
offset loop moves only after an excess of 64 ones, which twelve divided
edges cannot reach.

===============  =========  ======  ==========
Divided edges    Time (ns)  g       ``btrim``
===============  =========  ======  ==========
1 to 6           9.504      19098   32
7 to 10          49.614     19082   32
11 and 12        76.282     19066   32
===============  =========  ======  ==========

The times are those of the first edge of each group.

The largest error and the largest gap to the model both rose by 0.72 ps,
and the gap still falls at cycle 9. The errors of cycles 1 to 4 rise by
about 0.4 ps a cycle, against about 0.1 ps with the accumulator. The first
change of g reaches the DTC at cycle 6, so it cannot explain cycles 1 to 5.

Copies of the run's own deck, with the same reference edges, were run in
``build/ctrl_ab`` to find where the difference lies. The results are listed
below.

========================================  ==============  ===================
Deck                                      First DTC edge  Phase error, 1-10
========================================  ==============  ===================
``ctrl``, ``btrim`` driven (bench run)    10.773 ns       +2.01 to +15.67 ps
accumulator, ``btrim`` tied to 32         10.521 ns       +5.96 to +24.18 ps
``ctrl``, ``btrim`` tied to 32            10.521 ns       +5.95 to +24.17 ps
``ctrl``, ``btrim`` driven, ``.ic`` 32    10.773 ns       not run past 12 ns
========================================  ==============  ===================

With ``btrim`` tied, ``ctrl`` gives the accumulator's run to within 0.02 ps
on every error and 0.22 ps on every DTC delay, so its codes and moduli are
the same. Driving the BBPD's trim pins from the logic moves the first DTC
edge 252 ps later. These pins sit at 0 V at the operating point, where
``ctrl``'s outputs are still unknown, and reach code 32 about 0.3 ns in. Forcing them to 32 at the operating point did not move the edge, and
the mechanism has not been traced. The bench finds its reference grid from
a held run with the same start, so the run with the reference starts on its
grid (cycle 1 at -5.05 ps against the -5 ps aimed for). Whether this start
also accounts for the faster rise of cycles 1 to 4 has not been checked.
The replayed errors do not come from the bench's grid and are not figures
of the loop.

5. Earlier failure
------------------

Cause. The first reader of the trace failed on the first record of the run
with the reference, at 0 ps, which followed the progress text and read
``gain=x btrim=x``. The bench stopped after the all-transistor simulation
and printed no ``xtor_`` figure, and the change was withdrawn from the
bench.

Fix. The reader of section 3, with known-answer tests in
``tests/test_measure.tcl`` (input ``tests/cases/lms_trace_good.log``).
