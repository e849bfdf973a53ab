Oscillator and divider model: time steps at the edge
====================================================

The first model put its divided edge 17 ps late and the edges after it up to
22 ps off. With ``method=trap`` and the default ``trtol`` of 7, ngspice accepts
a step that crosses the 2 ps edge of the behavioural source in one jump,
because the tolerance of its truncation check grows with the very current
that the jump causes. Steps therefore stayed at the maximum step (50 ps) across
every edge. A series resistor and capacitor on the source, or a
Lorentzian precursor, did not change this.

The model now drives a 1 nF capacitor through 0.1 ohm with a chirp whose
period shrinks as each rising edge approaches, stays near 12 ps for 150 ps
after it and then grows. The capacitor's own truncation error walks the step
down to about 0.2 ps at the edge and holds it near 1 ps while the kit cells
switch. The resistor damps the trapezoidal ringing of the capacitor current,
which otherwise left the control loose after the first edge. The chirp ends
0.3 reference cycles from its edge, and the approach was checked with
maximum steps of 20, 50 and 100 ps.

The guide costs about 150 time steps for each divided edge. One edge in 400
of the nominal run still lost its fine steps, and its time was 0.5 ps off.
