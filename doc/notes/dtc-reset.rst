==================================
DTC: start voltage kept old codes
==================================

The first full-size schematic gave start voltages that did not fall by the
same step from code to code (steps from −1.5 mV to +0.1 mV where 0.7 mV was
expected). When the reset latch sets, the bottom plates of every selected bit
fall at once and kick the DAC top plate down by up to 0.35 V. The 16 µm clamp,
with a time constant of about 0.2 ns on 3.6 pF, had only 0.9 ns to pull it back
to vss, so a few millivolts of the previous code were left on the island. The
clamps were widened to 32 µm (NMOS) and 64 µm (PMOS), the share switches to
4 µm and 8 µm, and a third delay gate lengthens the reset to about 1.5 ns.
After the change the start voltage moves by 0.63 to 0.74 mV per code at
typical.
