Bench time-outs under a loaded machine
======================================

1. Failure
----------

The first CI run of this work (``.ci/run`` on a clean clone, empty HOME) lost
all three runs of the ``vco`` bench: each was stopped at its 10-minute
time-out, 9.7 to 9.8 minutes after its start, and its post script never
ran. Four ``dtc`` runs at typical (the nominal run and samples 1 to 3) also
stopped within 20 s of their start, after the operating point, without a
message in their logs. Every other run completed. The run was stopped by hand
once the oscillator rows could no longer pass, and a second CI run was
started.

2. Cause
--------

The time-outs were set from runs on a quieter machine: the oscillator bench
took 7.4 to 8.7 minutes a corner there, and the dtc bench 3.5 minutes
against its 6. In CI every core is busy, and the same runs took up to
1.5 times as long (dtc up to 5.4 minutes, blocks up to 17.8 minutes against
its 20). The early end of the four dtc runs was not traced.

3. Fix
------

Each bench's time-out now leaves about twice its loaded time: loop 120,
blocks 40, vco 30, vco_temperature 20, dtc 15, pump and spur 15, bbpd 20,
dtc_comparator, ref_loss and logic 10 minutes. These are time-outs only; the
run-time aims are given in the datasheet, section 4.
