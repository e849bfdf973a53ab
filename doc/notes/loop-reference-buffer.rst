Reference input buffer delay
============================

The first all-transistor run placed the reference source's edges on the
DTC's grid and measured the phase error at the PFD, after the core's input
buffer. Every cycle then read about 77 ps early from the settling run's lock
point. The buffer (a kit buffer through 50 ohm) delays the edge by 75.8 ps at
typical.

The DTC gain run now also sends one reference edge through the buffer and
measures its delay, and every reference edge of the loop runs is placed that
much earlier at the source.
