DTC timing under coarse time steps
==================================

The first settling run let ngspice take steps of up to 100 ps away from the
behavioural divider's edges. The DTC's ramp and comparator then fired between
time points, and the phase error of one cycle in four (code 229 of the
0.25 fraction pattern) read about 15 ps low. The DTC's own bench had shown the
same: 25 ps steps read the LSB about 20 % low.

The settling run now limits the step to 20 ps, and the all-transistor run to
4 ps, which the oscillator needs anyway.
