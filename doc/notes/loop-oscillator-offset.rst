Oscillator frequency in the whole loop
======================================

The lock point from the oscillator fit (the rf part with its real loads)
left the oscillator 265 ppm fast in the whole loop at typical (4.538702 GHz
against 4.5375 GHz), enough to pull the phase by tens of ps within ten
cycles. The whole netlist steps differently around the DTC, PFD and pump
edges, and the trapezoidal rule reads an LC tank's frequency differently
with the step.

The held run that finds the first edges now also reads the oscillator's
frequency before the first DTC edge, and the preset of vctrl and C1 is
trimmed by the frequency error over Kvco until it is within 20 ppm (one trim
gave -9.9 ppm). The ten all-transistor cycles then stayed within 1.9 ps of
the lock point.
