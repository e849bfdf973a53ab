First CMOS cell gives no modout at slow
=======================================

Failure
-------

The rf part alone was run at slow_1p14V_125C on band 21 at 0.575 V with
``p`` at 1111 (schematic, every divider on transistors, decks in
``build/swallow/slow_1p14V_125C``). It counted 30 tank periods in each of
two divided periods where 31 are due. ``mod2`` pulsed once a count, but
``mod1`` stayed low, so the prescaler never swallowed. The loop has not
reached its all-transistor run at slow yet, so no loop row shows this.

Cause
-----

The M stage of ``div23_cmos`` takes ``a`` (through ``a_n``) in the high
phase of ``clk``, the same phase in which the A stage writes the new ``a``.
The first cell runs at 2.27 GHz, so that phase lasts about 220 ps. The
table gives the delay from the rising edge of ``clk1`` to the rise of ``a``
in the first cell, against the end of that high phase.

==========  ==============  ====================  ========
Corner      ``clk1`` to a   High phase left       ``mod1``
==========  ==============  ====================  ========
fast        64 ps           151 ps                rises
typical     87 ps           125 ps                rises
slow        182 ps          17 ps                 none
==========  ==============  ====================  ========

At slow ``a`` rises 17 ps before ``clk1`` falls, and the M stage's first
node (``x_M``) reaches only 0.96 V before ``a_n`` pulls it down again. The
cell's own bench holds ``modin`` and ``p`` static and counts the output
alone, so it does not see ``modout``. The fast and typical figures come from
the all-transistor decks in ``build/trace_fast`` and ``build/trace_typ``.

Fix
---

Open. The M stage needs ``a`` earlier in the high phase at slow, either from
a faster A stage (``MPA5`` pulls ``a`` up into about 7 um of gate) or by
taking ``a`` one phase earlier. A copy of the rf deck with ``MPA5`` at 3 um
found no operating point in 4 minutes of transient stepping and was
stopped, so that size is untested. The cell's bench should also check that
``modout`` pulses once a count with ``modin`` pulsed, at 2.27 GHz and above.
