Oscillator frequency settling after start-up
============================================

1. Failure
----------

After start-up the frequency of ``vco`` kept drifting for tens of
nanoseconds. With the real loads on band 19 at vctrl = 0.575 V it fell by
9.4 MHz between 5 ns and 60 ns (typical), which the loop's transistor
simulation, about 100 ns long and started in lock, cannot absorb.

2. Cause
--------

The varactor gates (``varp``, ``varn``) are AC-coupled to the tank. As the
swing builds up, the non-linear gate charge of the varactor shifts their mean
voltage, so the coupling capacitors take up a charge that has to be returned
through the bias network. The DC gate current is small (24 pA at the
operating point), so the drift is not leakage but this charge. It was
returned through 2.1 kOhm from ``vbias``, a 1 kOhm divider bypassed by
2.4 pF. The first nanosecond pulled ``vbias`` down from 1.040 V to 1.013 V,
and the coupled network then recovered with a time constant of about 12 ns.

The same effect appears at every AC-coupled or weakly held node that carries
swing. The next slowest were the off-state bank nodes, which were held at
``ct`` by 0.3 um PMOS devices at a Vgs of only -0.45 V (time constant about
14 ns), and the mirror gate ``pgate``, 2.5 pF of gate driven by a 100 uA
diode (about 2.5 ns).

3. Fix
------

The changes to the cell are listed below.

=================  =====================  =====================================
Device             Before                 After
=================  =====================  =====================================
RB1, RB2           2.1 kOhm to ``vbias``  0.4 kOhm to ``vdd``
RD1, RD2, CB       divider and bypass     removed
CC1, CC2           1.73 pF                0.86 pF
MV1, MV2           W 92 um                W 184 um
MPP, MPN (bank)    W 0.3 um per unit      W 2.4 um per unit
MN, MPD            m 2, m 1 (100 uA)      m 8, m 4 (400 uA)
MPO                m 40 (4 mA)            m 52 (5.2 mA)
CF                 0.66 pF                0.58 pF
=================  =====================  =====================================

The gate bias now comes straight from ``vdd``, the lowest impedance in the
cell. The time constant of the gate nodes is the bias resistance times the
coupling capacitance plus the varactor, so the coupling capacitor was halved
and the varactor doubled to keep the tuning range. A smaller coupling
capacitor also transforms the bias resistance up as seen from the tank, so
0.4 kOhm costs about 10 % of the tank loss. MPO was widened to recover the
start-up margin. The gate bias is 0.16 V higher than before, which moves the
steep part of the C-V curve up in vctrl and adds capacitance at the lock
point, so CF was reduced to recentre the bands. Band 19 at 0.575 V runs at
4.524 GHz at typical.

4. Start-up in a deck
---------------------

An ``.ic`` across the tank holds a DC current in the coil at the operating
point (20 mA for 60 mV, with 1.4 ohm per half winding) and gives a violent
start. The testbench ``benches/tb_vco_settle.sp`` starts the tank instead with
a short current pulse into one tank node (10 mA for about 30 ps, 0.3 pC)
from the operating point. This leaves every bias node at its operating
point and puts no DC current in the coil.

5. Results
----------

The testbench ``benches/tb_vco_settle.sp`` prints ``settle_khz``, the largest
difference from the frequency at 58 to 60 ns over 8-period windows from 5 ns
to 60 ns, at a fixed 4 ps step. The results from the schematic are listed
below.

================  =================  ================  ===========  ========
Corner            settle_khz before  settle_khz after  f_final_ghz  CPU (s)
================  =================  ================  ===========  ========
typ_1p20V_27C     9437               225               4.524        71
slow_1p14V_125C   (not run)          373               4.426        71
fast_1p26V_m40C   (not run)          56                4.635        61
================  =================  ================  ===========  ========

The remaining error decays with a time constant of about 2 ns and falls below
20 kHz at about 11 ns at typical, so the 20 kHz requirement from 5 ns is not
met yet. It comes from the input bias of the loads (``gp`` of
``outbuf`` and ``clockp`` of ``div23_cml``, both AC-coupled through 20 kOhm
with time constants of 2 to 4 ns) and from the bank nodes, so the 5 ns target
needs the load cells changed as well.
