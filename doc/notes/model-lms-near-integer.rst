Model LMS on near-integer channels
==================================

1. Failure
----------

The first lock run of the model took 9.1 µs at N = 30.0037 (typical, typed-in
figures), against the specification's 5 µs. The other channels locked in
about 3.2 µs. At that channel the residue r ramps over 270 reference cycles
and then wraps, and g drifted from 317 codes to between 294 and 340 codes
instead of 309.

2. Cause
--------

The loop follows the slow ramp of r, so the PFD error holds only the part of
the gain error that the loop lets through, a decaying step after each wrap.
Correlating the BBPD with r − r̄ then has the wrong sign over much of each
period (second review, case R1). While the error was still nanoseconds
large, every decision had the same sign, and the large early steps of 2
codes walked g far off before the error came into the flop's range. An
offset loop that moved the trim on every decision also followed the slow
error itself, so the decisions carried little about g.

3. Fix
------

The model's LMS now correlates the decisions with r − r̄ passed through the
loop's error transfer 1/(1 + G) and holds after 16 equal decisions. Its step
starts at 2 codes and halves, down to ¼ code, whenever the net move of g
over 32 updates turns against that of the 32 before. The offset loop moves
the trim one step when its decisions lean 8 either way.

With these rules the lock runs away from an integer (4.4 and 4.6 GHz and
the channel with the largest frequency error) take at most 3.23 µs at
typical, and the worst remains N = 30.0037 at 5.45 µs (typed-in
typical figures). A step that halved every 64 updates instead gave 3.73 µs
there, but took 7.1 µs on ordinary channels with the slow corner's LSB
(0.964 ps, so the preset g is about 38 % high), against 4.6 µs with the rule
above, so it was not kept. The second review allows two rules for case
R1: train g at a fraction 0.05 away and rescale, or correlate with r
filtered by the loop's error transfer. The model and the logic follow the
second.

4. Later change
---------------

The model's gear rule now follows the logic's (the note on the LMS misses):
moves counted in blocks of four steps, the step shrinking when a block's net
move is zero or reverses, and also after 512 updates with no step. With it
the worst lock time at typical fell from 5.45 to 3.73 µs (N = 30.0037,
typed-in typical figures). The slow and fast typed-in files still give
about 9.2 µs on that channel.
