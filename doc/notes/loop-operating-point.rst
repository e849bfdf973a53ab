Operating point of the all-transistor loop
==========================================

The loop bench's held run and all-transistor run start from the operating
point of the whole loop on transistors, with vctrl and C1 under ``.ic`` and
the PFD flops in their reset state. At slow (high bands) and fast (low
bands) ngspice found no such point when it solved the loop whole: dynamic
gmin stepping, true gmin stepping and source stepping all failed, the run
stopped and neither corner printed a loop figure (design review, finding
L4).

1. Method
---------

The bench now solves the whole loop's operating point once, in a one-step
transient (``xtor_op``) with the same ``.ic`` lines as the loop's decks. If
that succeeds, the decks are left as they were. If it fails, the loop is cut
into two halves, each solved in its own one-step transient:

* the oscillator-and-divider half (``xtor_op_rf``): the rf cell with its
  coil and loads, the accumulator in d_cosim, a bias cell of its own and
  vctrl driven to the start voltage through 1 kohm;
* the detector-and-pump half (``xtor_op_core``): the core cell under the
  ``.ic`` lines, the accumulator, the idle reference and the divided clock
  held through 1 kohm at the level that the first half gave.

Every node voltage of the two halves is then passed to the held run and to
the all-transistor run as a ``.nodeset``, the core's nodes from the second
half and the rf nodes from the first. Nodes under ``.ic`` keep only their
``.ic``.

The halves are not used where the whole solve succeeds. At typical, a deck
given the halves' nodes went to source stepping and settled with the DTC's
latch in its other state, which put the held run's first DTC edge 252 ps
later (10.776 ns against 10.524 ns). The same happened with the whole
solve's own result given as ``.nodeset``, so a full ``.nodeset`` is kept for
the corners that need it.

2. Checks of the method
-----------------------

The table gives the operating point runs made by hand on the corner's
header and the project's netlist, at vctrl 0.55 V, outside the bench.

.. list-table::
   :header-rows: 1

   * - Corner and band
     - Solved whole
     - Halves
     - Whole deck with the halves' nodes
   * - fast_1p26V_m40C, band 0
     - failed after gmin and source stepping (about 100 s)
     - both solved (5.5 s for the detector half)
     - solved without stepping (6.7 s)
   * - slow_1p14V_125C, band 31
     - solved (33 s)
     - not needed
     - not run

3. Results in the loop bench
----------------------------

The table gives the bench's own operating point runs
(``signoff sim signoff/chargeramp.toml loop``, schematic), with the run
folders under ``build/signoff``.

.. list-table::
   :header-rows: 1

   * - Corner, run folder
     - Band, start voltage
     - ``xtor_op`` solved whole
     - Halves
   * - typ_1p20V_27C, ``new-typ2``
     - 20, 0.54680 V
     - yes (36 s)
     - not run
   * - fast_1p26V_m40C, ``new-fast``
     - 14, 0.53638 V
     - no, gmin and source stepping failed (107 s)
     - 6.6 s and 8.4 s, 614 nodes set

At fast the held run, given the 614 nodes, found its operating point
without gmin or source stepping and ran to its third DTC edge (412.7 s),
4.538703 GHz at 0.53638 V. Its first DTC edge came 154.7 ps late, as after
an operating point with the DTC's DAC not precharged, which the reference
grid allows for (see the note "DTC first edge after the operating point").

The fast run then went through its all-transistor run (1228.3 s, bench
3428 s) and printed every row: ``loop_count`` 0 and ``loop_sign`` 0 (8
cycles judged) are met, while ``loop_holds`` (10.168 ps held error) and
``loop_settles`` (see the note "Settling run at fast") are missed. The whole
loop's Kvco there was 49.3 MHz/V against 82.6 MHz/V from the rf part's fit
(-40.28 %), which left the start 106.8 ppm off the channel.

The slow corner was not run in the bench. Its operating point solved whole
on band 31 in the check above, and the bench chooses its band from the
oscillator fit (band 24 in a slow run that was stopped during its settling
run for another reason).
