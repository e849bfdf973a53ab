Varactor placement and bias
===========================

1. Control range below the window
---------------------------------

With the varactor gates on the tank nodes, the gate sits at the tank common
mode (about 0.6 V, one Vgs of the pair) and the C-V step of the inversion-mode
varactor falls near vctrl = 0.25 V. Over the window 0.30 to 0.85 V the span
was 0.6 % and Kvco fell to almost zero above 0.6 V. The gates are now coupled
to the tank through 1.7 pF and biased through 2.3 kOhm from ``vbias``
(0.87 vdd, about 1.04 V), which puts the steepest part of the curve near
vctrl = 0.55 V.

2. Time-step failure at the control node
----------------------------------------

The RF varactor model (rfmode=1) is non-quasi-static. With its source and
drain fed only through the 1 kOhm source resistance of the bench, ngspice
stopped at about 0.1 ns with "timestep too small" on ``vctrl``. A 0.94 pF
cap_cmim from ``vctrl`` to ``vss`` inside the cell removes the failure and
also filters the second harmonic that the varactors put on ``vctrl``.

3. Slow drift of the gate bias
------------------------------

As the swing builds up, the varactor's non-linear charge moves the mean gate
voltage down by about 40 mV, and the bias network restores it afterwards.
With 21 kOhm bias resistors and a 4 kOhm divider the frequency was still
moving by 4 MHz over 40 ns, far beyond the few nanoseconds that the bench can
afford. The bias resistors are now 2.3 kOhm (about 4 % of the tank loss) and
the divider has a 1 kOhm source and 2.4 pF. A residual drift remains: at
typical on band 16 the frequency read 1 to 2.5 ns after start-up lies about
3 MHz above the value after 25 ns. This offset is common to every band, so it
barely moves the overlap, the step ratio or Kvco, but it does bias the
absolute band edges by that amount.

The gate bias was later moved to ``vdd`` through 0.4 kOhm, which removes
this drift (``vco-bias-settling.rst``).
The gates now return to ``vgate``, a supply-independent reference inside the
cell (``vco-temperature-window.rst``).
