Tank noise read from the wrong plot
===================================

1. Failure
----------

The tank noise run of the ``blocks`` bench failed at every bias point with
``vector onoise_spectrum is not available``, and a later version read the
1 MHz density in place of the one at the oscillation frequency.

2. Cause
--------

A swept ``noise`` analysis in ngspice leaves two plots, the spectrum and the
integrated totals, and makes the totals current. A single-point analysis
(``lin 1 f f``) leaves only the spectrum, and there ``onoise_spectrum`` is a
scalar that cannot be indexed. Vectors made by ``let`` belong to the current
plot, so they are lost once another plot is selected. Note also that
``onoise_spectrum`` is a density in V/rtHz (here A/rtHz through the 1 ohm
transresistance), not a PSD.

3. Fix
------

Each bias point runs one swept and one single-point analysis, so point i
reads its spectra by name from plots noise(3i+1) and noise(3i+3) and echoes
them at once. The frequency of every value read is echoed beside it, and the
bench fails when it differs from the one asked for, so a shifted count can
never pass silently. The densities are squared in the bench.
