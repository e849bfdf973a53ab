Accumulator: testbench and co-simulation
========================================

1. Design
---------

The accumulator runs on the rising edge of the divided clock with an
asynchronous active-low reset. At edge k-1 it loads the values for edge k, so
the DTC code is precharged and the divider count is set a whole divided period
ahead. Every register resets to 0 and a ``running`` flag selects the values of
the first edge (``residue = preset``, ``p = Nint - 16`` and the code of
``preset``) until the first clock, because the divided clock is stopped while
the loop is held.

The ports are listed below.

========  =====  ==========================================================
Port      Dir    Meaning
========  =====  ==========================================================
clk       in     divided clock, rising edge
rst_n     in     asynchronous reset, active low
ratio     in     N as unsigned 5.16 (integer part 29 or 30)
gain      in     g in DTC codes per oscillator period, unsigned 10.6
preset    in     residue of the first edge after reset
p         out    count for the next edge minus 16
code      out    round(g * residue / 2^16), half up, saturated at 511
residue   out    residue of the next edge, in 2^-16 oscillator periods
========  =====  ==========================================================

2. Commands
-----------

``make -C tb test`` runs the self-checking testbench, ``make -C tb synth``
runs Yosys, and ``make -C tb cosim`` compiles the wrapper into
``build/accumulator/accumulator_cosim.vvp`` with ``RATIO``, ``GAIN`` and
``PRESET`` (defaults 1922389, 20288 and 40000). The same target writes
``build/accumulator/accumulator_cosim.model``, which holds the ``.model`` line
with the absolute path of the image and the values it was compiled with. The
deck includes it as ``$ROOT/build/accumulator/accumulator_cosim.model``.
signoff replaces ``$ROOT`` itself, and ngspice expands it from the
environment, so ``make -C tb cosim-deck`` sets ``ROOT`` before it calls
``scripts/rundeck.tcl``.

3. Results
----------

The results below are from the runs named in each row.

========================  ===========================  ====================
Figure                    Value                        Run
========================  ===========================  ====================
testbench checks          137075 passed, 0 failed      ``make -C tb test``
unknown outputs           0                            ``make -C tb test``
cosim_errors              0 over 8 edges               ``make -C tb cosim-deck``, typical
========================  ===========================  ====================
