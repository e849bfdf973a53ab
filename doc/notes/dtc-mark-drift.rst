=====================================
DTC: single codes off by a picosecond
=====================================

The first complete run of ``benches/dtc.sp`` with breakpoint marks
(typ_1p20V_27C, schematic, 971 s of CPU) gave a DNL of 1.59 ps and an INL of
2.63 ps. Most of both came from single codes that read about 1.2 ps early,
every sixth or seventh code from 313 to 373 and near codes 219 and 492. The
marks were then placed from a code 0 delay and an LSB picked by the supply
(0.733 ps, where the run gave 0.7185 ps), every 5 ps. They moved against the
25 ps time grid, which stays fixed to the input edge, and whenever a mark came
close to a grid point the comparator decision was resolved on a different
sequence of steps.

Two changes fix it:

* The marks are placed from a short first run of the same deck, so they follow
  the real delay of each code.
* A fourth pulse puts breakpoints 300 ps to 225 ps ahead of the expected delay,
  before the ramps cross, so that the grid through the whole decision moves
  with the code.

With the first change alone, a full run at typical still had three codes off
by 0.7 to 1.5 ps (DNL 1.53 ps). With both, the same run gives a DNL of
0.22 ps, set by the real step at code 256, and no single code stands out.
