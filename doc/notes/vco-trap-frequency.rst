Frequency error of the trapezoidal rule
=======================================

1. Failure
----------

At a fixed step h the trapezoidal rule runs an LC tank slow by about
(2 pi f h)^2/12. At 4.5 GHz and 4.4 ps this is 0.13 %, or 6 MHz, well over
the 1 MHz that the band overlap and Kvco need. A 1.1 ps step meets the
accuracy but costs about four times the CPU budget of the ``vco`` bench.

2. Fix
------

The bench runs at 5 ps (about 44 steps per period at 4.5 GHz) and maps each
measured frequency back with f = tan(pi f_num h)/(pi h), which inverts the
rule's phase error for a linear tank. On band 0 at typical, corrected results
at 4.4 ps and 2.2 ps agree within 0.1 MHz, where the raw ones differed by
3.3 MHz.
