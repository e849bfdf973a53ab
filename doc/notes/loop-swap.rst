Bring-up swap sequence of the loop
==================================

The loop was first closed at typical with every block of the core as its
behavioural model (``models/bhv``) and the phase-domain oscillator and
dividers (``models/osc_div.spice``). The blocks then went to transistors one
at a time, and the rf blocks last. ``make swap`` runs the sequence
(``scripts/swap.tcl`` sets up each step, ``scripts/characterise.tcl swap
STEP`` runs it), one step a core. Steps 0 to 5 are settling runs from a 50 ps
phase error, 50 cycles. Steps 7 and 8 are the whole loop bench with some rf
blocks behavioural. The loop bench itself is the last step.

1. Results
----------

The table gives each step's figures from ``make swap`` at typ_1p20V_27C. The
transistor blocks are the schematic. The lock point is the phase error at
which the pump's net charge a cycle is zero (see the note "Lock point of the
loop bench").

====  =======================================  ==========  ==========  ============
Step  Behavioural blocks                        Within      Lock point  Last ten
                                                10 ps from              cycles
====  =======================================  ==========  ==========  ============
0     bias, lpf, cp, pfd, bbpd, dtc            cycle 28    1.31 ps     -1.41 ps
1     lpf, cp, pfd, bbpd, dtc                  cycle 28    1.44 ps     -1.23 ps
2     cp, pfd, bbpd, dtc                       cycle 28    2.21 ps     -0.69 ps
3     pfd, bbpd, dtc                           cycle 21    10.76 ps    6.03 ps
4     bbpd, dtc                                cycle 21    12.99 ps    8.38 ps
5     dtc                                      cycle 20    14.44 ps    9.89 ps
6     none (the loop bench's settling run)     cycle 22    7.11 ps     0.56 ps
====  =======================================  ==========  ==========  ============

Every settling step reached and held the 10 ps band. Step 8 (oscillator
behavioural, dividers and output buffer on transistors) held its ten
all-transistor cycles within 8.39 ps of the lock point with no count or sign
error and 24.5 mW. The loop bench with every block on transistors held them
within 6.75 ps (the datasheet's loop table).

2. What each swap showed
------------------------

The transistor pump moved the lock point by 8.5 ps (steps 2 to 3). It leaves
about 2.5 fC in the filter every cycle at zero phase error, which the model
does not carry. Its up and down currents match the model's within 0.1 %, so
switch charge is the likely source.

The transistor DTC moved the lock point back by 7.3 ps (steps 5 and 6). The
model's output edge and the cell's differ in shape at the PFD's input, and
the phase error is read where ``dtcout`` crosses half the supply, so part of
the offset is where the PFD's flop switches on each edge.

The models' flip-flops hold state on bistable nodes, which the operating
point may leave in either state. The bench now starts the PFD model's two
states and the DTC model's edge state at zero, as it starts the cell's PFD
reset. Without that, the DTC model fired 3 ns into the held run and the DTC
gain run paired the wrong edges.

The bang-bang flop's model divided by the supply voltage, so source stepping
of the operating point gave NaN on every node in step 5 (then the bbpd model
alone, with the DTC on transistors). The divisor now has a floor of 0.1 V.
The operating point still failed in that step. The order of the sequence was
changed so that the bang-bang flop, which is outside the loop's path, goes to
transistors before the DTC, and the failing combination is not run.

3. Open
-------

Step 7 (every rf block behavioural, the core on transistors) stopped in its
held run: the divider models' first edge came 1.1 ns after the start, with
their states cleared or not, so the DTC fired before the 2 ns that the tank
is given to settle, and the oscillator's frequency could not be read. The
step stays in ``make swap`` and is listed as pending (``swap_rf_models``).
