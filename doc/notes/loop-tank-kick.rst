Oscillator start in the loop bench
==================================

The first loop bench started the oscillator with ``.ic`` on the tank nodes.
On band 31 the operating point then failed to converge ("trouble with node
xtiehi.net3"), and on every band the forced tank voltages drove a large DC
current through the coil's 1.4 ohm half windings, so the oscillator started
violently and its frequency was read during the recovery.

The bench now starts the oscillator with a 0.3 pC current pulse into one tank
node from the operating point, which puts no DC current in the coil, and
every deck carries ``rshunt=1e8`` so that the divider latches keep an
operating point on every band.
