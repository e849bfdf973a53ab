Blocks bench: time steps of the pulse and flop runs
===================================================

The detector-and-pump run reads a few femtocoulombs a cycle from the filter,
so its charge depends on how the pump's switching edges are integrated. At
typical, with the same seven cycles, a maximum step of 2 ps gave a charge gain
of 286.1 uA and 2.49 fC at zero width difference, and 5 ps gave 286.4 uA and
2.50 fC. A 20 ps step moved single cycles by up to 1.1 fC and read the input
differences 0.75 ps long, because the buffer edges fell between time points.

Breakpoints every 5 ps around each edge, with 50 ps allowed elsewhere, were
tried to halve the run time. The gain fell to 281 uA and the fit residual grew
from 0.14 to 0.87 fC, because ngspice restarts the trapezoidal rule with a
backward Euler step at every breakpoint, which damps the pump's recovery. The
run therefore keeps a plain 5 ps maximum step and judges five cycles after one
warm-up cycle instead of seven after two.

The bang-bang flop's flip point also moves with the step. At typical and
trim 32, the bisection put the data edge 6.89, 6.16 and 5.79 ps after the
clock edge at the sources with maximum steps of 20, 10 and 2 ps, and the
offset at the flop's pins read 3.96, 3.57 and 3.20 ps. The trim step read
0.420 ps on 10 ps and 0.411 ps on 2 ps. The search on 2 ps takes about four
minutes a corner, so the bench searches on 10 ps and times the pins in a last
run on 2 ps. Its offset is then about 0.4 ps late, which the offset loop's
trim absorbs.

The resolution run first placed its nearest probes 0.5 and 1 ps from the
flip point found by the search. At the fast corner both early probes were
read as late, so that run's flip point lay 1 to 2 ps from the search's, with
the same 10 ps step but other flops and edges in the deck. The probes now
sit 2, 4, 8 and 16 ps from the flip point. The regeneration time fitted over
that span reads low, because the delay flattens away from the flip point, so
the window it gives is a lower estimate. It is below 1e-20 s at every corner.
