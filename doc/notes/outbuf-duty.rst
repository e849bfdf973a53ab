outbuf: duty cycle from unequal stage delays
============================================

The self-biased first stage centres the signal at its own trip point, but each
later inverter delays its two edges unequally. With 20 um in the stage-3 NMOS
both outputs were high for 54 to 55 % of the period at typical. Stage 3 drives
the 132 um of gate in the output stage, and its falling edge sets the rising
edge of the output, so its NMOS was narrowed to 16 um. The duty cycle then
sits at 49.2 to 50.9 % at 4.4 and 4.5 GHz and 48.2 % at 4.6 GHz (typical,
schematic). The setting is a fixed sizing and is not corrected over the
corners.
