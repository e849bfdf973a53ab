PFD state at the operating point
================================

With the PFD of dynamic flops, the first all-transistor run pumped vctrl from
0.565 V to 0.83 V in the first 10 ns, before any reference or feedback edge.
At the operating point the divided clock and the DTC output sit high, and the
flops' state nodes settled with UP asserted. A real part starts with the loop
held, so this state never reaches the filter there.

Every loop deck now gives the two flops' state nodes (``b_u``, ``b_d``) an
initial condition at vdd, the reset state after any edge pair. vctrl then
stays at its preset until the first edges.
