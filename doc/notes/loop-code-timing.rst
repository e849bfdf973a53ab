DTC code switching during the ramp
==================================

In the first all-transistor loop at typical the phase error dipped by about
15 ps on one reference cycle in four (channel N = 30.25), always on the edge
with code 229, while the DTC's own bench put its INL near 1 ps. The
accumulator moved the code right after each rising divided edge, while the
DTC was still ramping for that same edge. The DAC's bottom plates follow the
code outside reset, and the switching of many bits (229 to 0) pulled the edge
in progress. In-loop delays were 873.3, 928.0, 985.9 and 1025.3 ps at codes
0, 76, 153 and 229.

The accumulator now moves the code on the falling edge of the divided clock,
1.75 ns after the rising edge and after the DTC has fired at every corner.
The DTC takes the new code when its reset ends, well before the next rising
edge. The accumulator's testbench checks that the code holds until the
falling edge.
