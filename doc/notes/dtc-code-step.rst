=====================================
DTC: code step inside the decision
=====================================

The first full run at slow_1p14V_125C (schematic, code bits stepping 1.5 ns
after each edge) gave an INL of 1.65 ps and a DNL of 1.32 ps. From code 192 to
code 447 the step per code scattered between −0.3 and 2.3 ps, where it is
0.95 to 0.98 ps elsewhere. These are the codes whose output edge comes between
about 50 ps before and 200 ps after the bit step, so the step fell inside the
comparator decision.

A 2 ps run of codes 335 to 350 with the same stimulus gave 0.95 to 0.97 ps for
every step, so the scatter came from the 25 ps grid and not from the circuit.
Breakpoints every 25 ps through the decision did not remove it (still ±0.8 ps).

The deck now steps the code bits 2 ns after each edge, after the latest
decision at every corner, and the code is still present 3 ns before the edge
that uses it. With that change the same 16 codes at 25 ps differ from the 2 ps
run, whose bits stepped at 1.5 ns, by 1.96 ± 0.01 ps. A bit step during the
decision therefore has no effect the 2 ps run can resolve, and the bench no
longer needs to place one there.
