Logic image path in d_cosim
===========================

At the slow and fast corners the loop runs went on with the accumulator
absent: ngspice lower-cases the path in the d_cosim model's ``sim_args``, and
the corner's run folder (``slow_1p14V_125C``) carries capitals, so Icarus
reported "Unable to open input file" while the transient ran on with
undriven code bits. The fast run's phase error then followed the residue
with a slope of one oscillator period.

The image is now named relative to the run folder, where ngspice runs, and
the simulation wrapper fails a run whose log reports a file it could not
open.
