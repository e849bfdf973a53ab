CMOS 2/3 cell divided by 2 at 3.3 GHz
=====================================

Cause
-----

The ``a_n`` inverter of ``div23_cmos`` (0.5/1 um) drives the B and M gates and
the output stage, 9.5 um of gate in all. At the slow corner its edge arrives
too late for the swallowed cycle, so a cell set to divide by 3 divides by 2
at 3.3 GHz. With the inverter at 0.5/1 um
(``tests/faults/cmos_cell_narrow_a_n.patch`` applied to a copy) the bench
counted 2 clock cycles in each of the 10 periods at 3.3 GHz by 3. The runs
at 1.1 GHz and by 2 were correct.

Fix
---

The inverter is 1.5/3 um. The bench drives the cell from a kit inverter at
1.1 and 3.3 GHz, by 2 and by 3, with the next cell as its load, and
``scripts/divider_post.tcl`` counts the clock cycles between ``out`` edges.

The figures below come from the schematic with
``signoff sim signoff/chargeramp.toml div23_cmos --corner CORNER --samples 0``
(folders ``build/signoff/final_div23_cmos_CORNER``, ``build/signoff/cmos_slow``
and ``build/signoff/fault_cmos_cell_narrow_a_n_slow_1p14V_125C``).

=====================  ==========  ==========  ==========
Cell                   slow        typical     fast
=====================  ==========  ==========  ==========
``a_n`` 0.5/1 um       10 of 10    not run     not run
``a_n`` 1.5/3 um       0 of 32     0 of 32     0 of 32
=====================  ==========  ==========  ==========

Each entry gives wrong periods against periods counted over the four runs,
except the first, which is the 3.3 GHz run by 3 alone.

Operating point
---------------

With the wider inverter the operating point of ``tb_divider.sp`` (three CMOS
cells closing the modulus chain) failed at typical, and it did not fail with
the old cell. Starting each cell's ``a`` node low with ``.ic`` clears it, and
the chain then counted 29 to 31 with no error over eleven counts, a delay
spread of 0.05 ps and 4.08 mA of chain current against 3.38 mA before the
prescaler and cell changes. That run used a scratch copy of the deck with the
typical models, ``build/scratch/divrun_final/run.sp`` (schematic netlists,
581 s). The loop's transistor deck holds the same chain and has not been
run with these cells.
