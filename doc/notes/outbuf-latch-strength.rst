outbuf: cross-coupled pair holds the chain
==========================================

With 2 um cross-coupled inverters on the stage-2 outputs and a 1.5 um first
stage, the inverters could not overturn the pair and both outputs stayed at
one level. The chain was resized to 3, 8, 16 and 44 um NMOS with the
cross-coupled inverters at a quarter of stage 2, after which it toggles at
typical and at the fast corner.

At the slow corner (ss, 1.14 V, 125 C) the chain still does not toggle at
4.5 GHz: the first two stages swing only 0.6 V and the stage-2 pair latches.
A wider front end (6 and 12 um NMOS) did not fix it and moved the duty cycle
at typical to 33 %, so it was not kept. This case is open.

The redesign in ``outbuf-every-corner.rst`` removes the cross-coupled
inverters and toggles at every corner.
