===================================
DTC: coarse time steps hide the LSB
===================================

With a 25 ps maximum step and nothing else, ``benches/dtc.sp`` gave steps of
0.54 to 0.64 ps per code over codes 0 to 15 at typical, where a run with a 2 ps
maximum step gave 0.73 ps for every code, so the LSB read about 20 % low. The
first-code step of 0.29 ps seen in an earlier run was the same error. The
comparator decides over about 270 ps after the ramps cross, and the step
control lets it pass in a few 25 ps steps, whose phase against the decision
changes from code to code.

Larger maximum steps do not help. With 50 ps the delays moved by 5 ps and one
code in 16 read 2 ps early. With 100 ps or 200 ps they moved by 13 to 20 ps
and scattered by ±0.5 ps from code to code, even with breakpoints every 25 ps
through the decision. A 100 ps run that saved the
internal nodes showed why. The start voltage on ``dp`` moved by 0.48 to
0.97 mV per code instead of 0.70 mV, because the trapezoidal rule rings on the
DAC islands when the step is much longer than their time constant. Damping it
with ``xmu=0.2`` gave steps of 0.62 to 0.93 ps per code. Tighter step
control (``trtol=1``, ``chgtol=1e-16``) was accurate but took four times the
steps.

The deck therefore keeps the 25 ps maximum step, so that the time grid repeats
in every period, and adds breakpoints that follow the code. They come from
four pulse sources in series, loaded only by 1 Mohm, whose period is one clock
period plus one LSB:

* 12 breakpoints 4 ps apart, from 20 ps before to 24 ps after the expected
  delay, resolve the output edge.
* 4 breakpoints 25 ps apart, from 300 ps to 225 ps before it, restart the grid
  ahead of the ramp crossing, so that the whole decision sees the same grid for
  every code (see the note on mark drift).

The expected code 0 delay and LSB come from a short first run of the same deck
(code 511 on edge 6, code 0 on edge 7, about 1.5 % of the full run), so the
marks need no estimate per corner. The control section writes
``outside_marks`` instead of a delay that lands more than 12 ps from the line
through the two first-run delays, which the post script rejects.

In a 16-code copy of the bench at typical, codes 0 to 15 differ from a 2 ps run
by 3.68 ± 0.035 ps. Two 2 ps runs that differ only in the code drivers differ
by 0.14 ± 0.04 ps, so the reference itself is good to a few hundredths. In the full run at typical (typ_1p20V_27C, schematic), the
steps where bits 0 to 6 carry have a standard deviation of 0.013 ps or less.
