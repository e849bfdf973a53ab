Spur bench
==========

1. Design
---------

The ``spur`` bench gives the reference spur of the loop in lock from the
ripple of vctrl and the oscillator's gain, both measured on transistors at
the corner. It is a command bench (``tclsh scripts/spur.tcl``) that runs two
decks in the run folder.

``benches/spur_vco.sp`` runs the ``vco`` cell with its coil model and loads
as the ``vco`` bench does, in band 16 at 0.525 and 0.625 V. Kvco is the
frequency step over the 0.1 V step.

``benches/spur.sp`` drives the detector-and-pump wrapper (``core_pump``,
copied from ``chargeramp_core`` as in the pump bench) from 50 ps edges
through 50 Ohm and ``sg13g2_buf_4`` at 150 MHz. The pump runs at trim 4
into the ``lpf`` cell and a 1 pF ``cap_cmim`` for the oscillator's control
pin. A first run settles the detector for one cycle and then puts the
feedback edge 20 ps early and 20 ps late, one cycle each. The lock point
is the edge offset at which the line through the two cycle charges crosses
zero. A second run holds the feedback edge at the lock point for two
cycles.

The script reads vctrl over the second of those cycles, from 1.5 ns ahead
of its reference edge, takes off the line through the two end values, and
takes the amplitude of the component at the reference frequency. The spur
is the first sideband of narrowband FM:

    ref_spur_dbc = 20 log10(Kvco * ripple / (2 * fref))

The script exits with status 1 when either deck fails, a figure is printed
other than once, a measure fails, the charge slope is not positive (no lock
point), or the lock run leaves more than 0.5 fC a cycle. A pump wired the
wrong way round ends the bench at the slope check, so the spur rows then
have no value. ``tests/test_spur.tcl`` holds its known-answer tests.

2. Results
----------

The table gives one run at each corner on the schematic, without mismatch
(``signoff sim signoff/chargeramp.toml spur --corner CORNER --samples 0
--out build/signoff/spur_CORNER``). A run takes 1 min 20 s to 1 min 40 s
on a shared machine, over the 1 min budget.

=====================  ===========  ===========  ===========
Figure                 typical      slow         fast
=====================  ===========  ===========  ===========
Kvco, band 16          203.8 MHz/V  239.8 MHz/V  115.9 MHz/V
Lock point             -3.91 ps     -4.09 ps     -2.26 ps
Charge a cycle, lock   +0.003 fC    -0.007 fC    +0.048 fC
vctrl ripple           1.72 uV      6.54 uV      5.07 uV
``ref_spur_dbc``       -118.7 dBc   -105.6 dBc   -114.2 dBc
=====================  ===========  ===========  ===========

The lock point is negative because ``up`` is 2 to 5 ps wider than ``dn``
at equal inputs (first judged cycle of the pump bench). This came with the
pump's new input inverters, where ``dn`` and ``dnb`` each drive 4.7 um of
gate against 2.8 and 3 um on ``up`` and ``upb``.

Band 16 is the band that the ``vco`` bench uses for Kvco. The gain of other
bands was not measured here, and the spur scales with it (20 log10 of the
ratio).

The mismatch samples below were run at typical from the folders that
``signoff sim signoff/chargeramp.toml spur --corner typ_1p20V_27C --samples
8 --out build/signoff/spur_mc_typ`` prepared (seeds 1 to 7, each with the
kit's mismatch libraries). Signoff starts every sample at once, so that run
was stopped and the samples were run one after another with the same
header, netlist and run folder (``tclsh scripts/spur.tcl`` with the
``SIGNOFF_*`` variables set by hand).

======  ===========  ================  ==============
Seed    Ripple       Charge at lock    ref_spur_dbc
======  ===========  ================  ==============
1       1.78 uV      -0.012 fC         -118.3 dBc
2       6.48 uV      -0.035 fC         -107.1 dBc
3       4.85 uV      +0.017 fC         -109.7 dBc
4       6.08 uV      +0.114 fC         -107.7 dBc
5       6.76 uV      -0.047 fC         -106.8 dBc
6       9.14 uV      -0.002 fC         -104.1 dBc
7       12.35 uV     -0.082 fC         -101.5 dBc
======  ===========  ================  ==============
