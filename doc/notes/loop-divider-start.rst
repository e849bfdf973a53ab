Divided clock before a full count in the held run
=================================================

1. Failure
----------

In the CI run of a clean clone at commit b7fbbd8 the loop bench stopped at
typical and fast in its held run (``xtor_held``), after the settling run had
printed its rows: "oscillator: 0 rising crossings between 2e-9 and
1.83e-9 s". The held run reads the tank's frequency from 2 ns up to the first
DTC edge, and that edge came at 1.83 ns (typical) and 1.37 ns (fast). The
rows ``first_lock``, ``power``, ``loop_holds``, ``loop_count`` and
``loop_sign`` had no value at either corner.

2. Cause
--------

The CMOS 2/3 cells are dynamic flops whose nodes have no unique DC state, so
the whole loop's operating point is solved with their ``a`` nodes held low
by ``.ic``. With ``a`` and ``b`` both low, each cell's next state is
``a = 1``, so every cell toggled on its first input edge. The divided clock
rose 0.46 ns after the tank's kick, the DTC fired at 1.83 ns, and the PFD
held DN from there, so vctrl fell through the window in which the held run
reads the frequency.

3. Fix
------

Each CMOS cell now starts with ``a`` high and ``b`` low, the state just
after its output rose, so the first divided edge comes after a full count of
the tank (the first DTC edge moved past 2.5 ns in a 2.5 ns check of the same
deck at typical). The held run now fails by name if a DTC edge comes before
its window opens.

4. Failure after the fix
------------------------

With the cells starting high, the whole loop's operating point at the held
run's voltage took 92 s of gmin stepping at typical (16 s before), and the
all-transistor run, whose start is 11 mV higher, ran gmin and source stepping
for about 100 s and then failed its first time point ("Timestep too small;
initial timepoint"). At fast the whole solve failed and the two halves were
used, as before.

5. Fix
------

Where the whole solve holds, its own node voltages are now passed to the
held and all-transistor runs as ``.nodeset``, as the halves' nodes are where
it fails. A 3 ns copy of the failing all-transistor deck with them solved its
operating point without stepping, kept the dividers' start and ran through.
