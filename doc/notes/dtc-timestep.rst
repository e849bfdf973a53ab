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

Larger maximum steps do not help. With 100 ps or 200 ps the delays moved by
about 20 ps and scattered by ±2 ps from code to code, even with fine steps at
the decision, because the ramp start and the release of the DAC clamps then
fall between steps at a phase that depends on the code. Tighter step control
(``trtol=1``, ``chgtol=1e-16``) was accurate but took four times the steps.

The deck keeps the 25 ps maximum step, so that the time grid repeats in every
period and its error is common to all codes, and adds breakpoints every 5 ps
over 75 ps around the expected decision. They come from four pulse sources in
series, loaded only by 1 Mohm, whose period is one clock period plus one LSB,
so the breakpoints follow the code. The expected code 0 delay and LSB are
picked by the corner supply, and the control section writes
``outside_marks`` instead of a delay that lands more than 20 ps from its
estimate, which the post script rejects.

Over codes 0 to 15 at typical, the marked run differs from the 2 ps run by
4.51 ± 0.02 ps. The offset is common to all codes, so range, LSB and INL are
unaffected. The 2 ps run itself differs from a 5 ps run by 0.23 to 0.30 ps.
