Oscillator drift after start-up
===============================

In the loop bench's first runs the oscillator, with its real loads at band
19 and 0.575 V, drifted down by about 0.6 MHz/ns for tens of nanoseconds
after start-up (4.5226 GHz at 30 ns, 4.5218 GHz at 50 ns). Started from the
settling run's end state, the all-transistor loop would have seen a frequency
step of several MHz, which a 1.5 MHz loop cannot absorb within ten reference
cycles. Initial conditions taken from a 50 ns warm-up did not help, because
the bias of the varactor gates follows the swing as it builds up.

The cause was the varactor gates' bias network (2.1 kOhm from a divider
bypassed by 2.4 pF, a time constant near 12 ns) and two smaller slow nodes.
The oscillator's bias was made low-impedance (see the oscillator's note on
bias settling), and the worst error from 5 ns on fell from 9.4 MHz to
0.23 MHz at typical.
