Pump bench
==========

1. Design
---------

The ``pump`` bench measures the loop gain and offset of the detector and
pump together, on transistors at one corner. It is a command bench
(``tclsh scripts/pump_post.tcl``) that runs ``benches/pump.sp`` in the run
folder and reads the two tables that the deck writes.

The detector and pump instances are copied from ``chargeramp_core`` in
``cells/chargeramp.spice`` into a wrapper subcircuit (``core_pump``), which
the deck instantiates. The bench therefore judges the wiring between the
two cells that the loop uses. The script fails when the core holds no
``pfd`` or ``cp`` instance, two of either, or an instance whose net count
is wrong.

The reference and feedback edges come from 50 ps ramps through 50 Ohm and
``sg13g2_buf_4``, at 150 MHz. The pump runs at trim 4 into the ``lpf``
cell, and both filter nodes start at 0.575 V, the lock point after band
search. A 0 V source between the pump and the filter carries the pump
current. The first cycle settles the detector, and the next five have the
feedback edge 0, -20, +20, -40 and +40 ps from the reference. A second
pump with its own bias cell, driven by static levels through kit gates,
gives the DC up and down currents at vmid in the same run.

For each judged cycle the script takes the width difference of ``up`` and
``dn`` at half the supply and the charge into the filter from 1.5 ns ahead
of one reference edge to 1.5 ns ahead of the next. A least-squares line
through the five cycles gives the charge gain (its slope, with its sign)
and the charge at zero width difference (its intercept).

2. Figures
----------

The bench prints the figures below. Lines starting with ``#`` give each
cycle's width difference and charge.

=========================  ======  ==================================================
Figure                     Unit    Meaning
=========================  ======  ==================================================
``charge_gain_fc_per_ps``  fC/ps   slope of charge against width difference
``offset_fc``              fC      charge a cycle at zero width difference
``fit_residual_fc``        fC      largest distance of a cycle from the line
``dc_current_ua``          uA      mean of the DC up and down currents
``gain_to_dc``             1       charge gain over the DC current, signed
``gain_error_pct``         %       ``gain_to_dc`` less one, in percent
=========================  ======  ==================================================

The project's rows on these figures are listed below.

====================  =================  ===============
Row                   Figure             Limits
====================  =================  ===============
``pump_charge_gain``  ``gain_to_dc``     0.9 to 1.1
``pump_offset``       ``offset_fc``      -0.5 to 0.5 fC
====================  =================  ===============

The script exits with status 1 when ngspice fails, a cycle has no single
``up`` or ``dn`` pulse, a charge window runs past the end of the run, a
table or DC line cannot be read, or the DC currents are not both positive.
``tests/test_pump_post.tcl`` holds its known-answer tests on tables written
by ``tests/cases/pump_cases.tcl``.

3. Results
----------

The results are in note "Pump gain and offset set by the switching". A run took 1 min 50 s
to 3 min on the shared machine, against the 1 to 2 min aimed at.

4. Planted fault
----------------

``tests/faults/swapped_pump.patch`` passes the detector's ``dn`` pair to
the pump's up inputs in ``chargeramp_core``, and the ``swapped_pump`` fault
is aimed at ``pump_charge_gain``. The table gives one run of each at
typical (``signoff sim signoff/chargeramp.toml pump --corner typ_1p20V_27C``,
schematic). The fault was applied with ``patch -p1`` to a copy of the
worktree, and the other corners were not run with it.

==================  ===========  ============  ===================
Circuit             Gain to DC   Offset        pump_charge_gain
==================  ===========  ============  ===================
Clean               +0.980       +0.17 fC      met
Up and dn swapped   -0.975       +0.13 fC      missed
==================  ===========  ============  ===================
