Blocks bench, rf part
=====================

1. Design
---------

The rf part of the ``blocks`` bench measures the oscillator as the loop
loads it and hands the model its band table, its impulse sensitivity
function (ISF), its tank noise and an estimate of the divider's jitter. The
oscillator runs with the coil (``models/coil_pi.spice``), the bias cell, the
prescaler ``div23_cml`` into ``cml2cmos`` and the first ``div23_cmos`` cell,
and ``outbuf`` into 200 fF on each output. The band bits come from sources
through kit buffers and vctrl from a source through 50 ohm, so one transient
can step through bands and control voltages. Every run uses
``method=trap`` at a fixed maximum step.

The runs are listed below. The table and kick runs are made side by side, each chain in its own order.

=======  ==========================================  ===============  ===========
Run      Content                                     Step             Length
=======  ==========================================  ===============  ===========
probe    bands 0, 16 and 31 at vmid (0.575 V)        T/50 at 4.5 GHz  11.3 ns
table    4 bands, 5 control voltages each            T/50 at 4.5 GHz  about 40 ns
kick     20 charge kicks at vmid, on the band        T/100            about 28 ns
         nearest the middle channel
noise    ``.noise`` at 8 bias points of one cycle    (AC)             8 points
=======  ==========================================  ===============  ===========

2. Band table
-------------

The probe fits frequency against band at vmid and finds the bands nearest
4.4 and 4.6 GHz. The table covers that range widened by one band each way,
with both ends and evenly spaced bands between them at most five apart (for
example 12, 16, 20 and 24 at typical). The model interpolates between them.

Each band sweeps vctrl over 0.30, 0.4375, 0.575, 0.7125 and 0.85 V, up for
one band and down for the next, in plateaus of 1.6 ns. The frequency of a
plateau is read from the rising zero crossings of the differential tank
voltage over its last 0.8 ns, over an even number of periods so that the
prescaler's divide-by-two kick averages out, and it is corrected for the
trapezoidal rule with f = tan(pi f h)/(pi h). The first plateau holds
2.5 ns more for the start-up, and the first one after a band switch 2 ns
more, because the bank's nodes take about that long to settle.

The frequency is still moving by about 1 MHz when a plateau is read (the
varactor gates return their charge through the bias resistors), and the
first plateau after a band switch reads up to about 2 MHz off. Both are small
against the band step of about 20 MHz.

3. Impulse sensitivity
----------------------

A current source across the tank (into ``tankp``, out of ``tankn``) puts a
triangle of 18 fC, two time steps each side of its peak, into the tank
every 4.05 periods from 10 ns on. Each kick falls 1/20 of a period later
in the cycle than the last, so the 20 kicks cover one period, and their
signs alternate so that a drift of the frequency does not enter the ISF's
mean. The kick is about 2 % of qmax, and the bench fails above 5 %. The
bench also fails when the mean tank period of the six periods before the
first kick differs from that of the six before them by more than 1e-4 of
the period (see ``blocks-slow-converter.rst``).

The rising edges of the tank are fitted by one least-squares model: a
quadratic in the cycle count plus a step after each kick, with the two edges
after every kick left out while the amplitude recovers. The ISF sample of a
kick is its phase advance times qmax over its charge, where qmax is the
differential capacitance that resonates with the coil's 1 nH at the measured
frequency times the peak differential voltage. The rms and the mean come from
the trapezoidal rule on the circle through the samples sorted by phase. The
model only uses the square of the mean, so its magnitude is passed on, which
the model's parameter check requires as well.

The method was checked at typical. The scratch deck ran band 19 with the
band bits from tie cells and the converter loaded by a capacitor in place of
the first CMOS cell, and the bench's own deck ran band 18. The results are
listed below.

=======  ======  =====  =================  ===========  ===========
Deck     Step    Kicks  Periods per kick   isf_rms      isf_dc
=======  ======  =====  =================  ===========  ===========
scratch  T/100   24     6                  0.7264       0.0012
scratch  T/100   24     5                  0.7265       0.0027
scratch  T/200   24     5                  0.7310       0.0039
scratch  T/50    24     5                  0.7305       0.0206
bench    T/100   20     5                  0.7315       0.0042
bench    T/100   20     4                  0.7289       0.0013
=======  ======  =====  =================  ===========  ===========

Leaving out 3 edges in place of 2 moved the rms by less than 0.2 % in the
scratch runs. At T/50 the mean is five to eight times larger than at T/100
and T/200, so the bench runs at T/100, which costs about half of T/200, and
4 periods per kick, which costs a fifth less than 5.

4. Tank noise
-------------

The tank nodes are held at the voltages of 8 evenly spaced points of one
cycle (read from the kick run before the first kick) by sources, and the
difference of their currents, halved, is read by ``.noise`` through a
current-controlled source, which adds no noise. This is the differential
current noise that a source across the tank would deliver, so it matches the
kicks. The PSD at the oscillation frequency gives the white level, which
includes the coil's loss, and the PSDs at 1 kHz and 1 MHz give the flicker
coefficient (PSD = white + flicker / f). The 8 points are averaged. The
sparse solver is set, because KLU breaks ``.noise``.

These figures are estimates. The average over the cycle is not weighted by
the ISF, the varactor gates stay at their DC bias in the noise runs, and the
tail's noise reaches the tank as common mode, which the differential ISF does
not see.

5. Divider jitter
-----------------

``.noise`` cannot reach the divider, because every stage of the divided path
latches. With both inputs of ``cml2cmos`` at the same voltage (0.6 to 1.1 V)
its output sits at a rail (0 V at 0.6 V, 1.2 V above), and the prescaler's
and the CMOS cells' latches have no static bias point at an edge either. The
bench therefore states an estimate: kT/C on a 10 fF node over the converter's
slew in the kick run, for the six edge-making stages of the divided path
taken as alike. The JSON carries this reason in ``divider.note``.

6. Results
----------

The figures below come from the schematic, each from
``signoff sim signoff/chargeramp.toml blocks`` at that corner. The rf time
is wall-clock time of the rf part on a machine shared with other runs, so it
varies by up to half between runs (232 to 356 s at typical).

================================  =============  =============  =============
Figure                            typ_1p20V      slow_1p14V     fast_1p26V
                                  _27C           _125C          _m40C
================================  =============  =============  =============
Bands measured                    12 to 24       17 to 28       5 to 19
Kick band, frequency (GHz)        18, 4.5060     23, 4.5102     12, 4.5103
Peak differential swing (V)       0.752          0.614          0.855
qmax (pC)                         0.939          0.764          1.064
isf_rms                           0.7292         0.7305         0.7273
isf_dc (signed)                   -0.0005        -0.0033        0.0058
Tank white noise (A^2/Hz)         3.24e-22       3.25e-22       3.52e-22
Tank flicker (A^2)                1.62e-15       2.08e-15       1.15e-15
Converter slew (V/ns)             31.4           none           45.2
Divider jitter (fs)               50.2           none           30.8
rf part time (s)                  232            292 (failed)   295
================================  =============  =============  =============

The band table at typical is listed below, in GHz.

======  ========  ========  ========  ========  ========
Band    0.30 V    0.4375 V  0.575 V   0.7125 V  0.85 V
======  ========  ========  ========  ========  ========
12      4.3778    4.3820    4.3939    4.4250    4.4597
16      4.4488    4.4530    4.4664    4.4969    4.5278
20      4.5234    4.5287    4.5426    4.5762    4.6138
24      4.6052    4.6103    4.6255    4.6598    4.6952
======  ========  ========  ========  ========  ========

Note that the gain is 30 to 40 MHz/V below 0.44 V and 225 to 275 MHz/V
above 0.575 V, the shape that design review finding L8 describes.

At the slow corner the prescaler does not divide at 4.51 GHz (its outputs
move by about 30 mV), so the converter never switches and the bench fails
after printing the oscillator's figures. This is the divider's known failure
at the slow corner, not a fault of the bench.
