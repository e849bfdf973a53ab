Blocks bench
============

1. Design
---------

The ``blocks`` bench measures every analog block at one corner on
transistors and runs the phase-domain model on the result. It is a command
bench (``tclsh scripts/characterise.tcl blocks``) that signoff runs once a
corner with ``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_DIR``,
``SIGNOFF_CORNER``, ``SIGNOFF_VDD`` and ``SIGNOFF_TEMP`` set.
``scripts/blocks.tcl`` holds the frame, and it sources the two parts, each
in its own namespace.

The parts and the keys of the parameter file that each one returns are
listed below.

===================  ===========================  ==================================
File                 Procedure                    Keys
===================  ===========================  ==================================
``blocks_rf.tcl``    ``blocks::rf::measure``      ``vco``, ``divider``
``blocks_core.tcl``  ``blocks::core::measure``    ``filter``, ``pump``, ``dtc``,
                                                  ``bbpd``, ``noise``
===================  ===========================  ==================================

Each part returns key and JSON-text pairs. The frame checks that a part
returns exactly its own keys, adds ``corner``, ``source`` (``schematic``)
and ``fref_hz``, and writes ``params.json`` in the run folder. It then runs
``python3 -m model.blocks params.json`` from the project's root and prints
the model's header line and its five figures, in this order:
``lock_time_us``, ``bandwidth_mhz``, ``peaking_db``, ``jitter_ps`` and
``frac_spur_dbc``. Every other line the bench prints starts with ``#``.

2. Failures
-----------

The bench exits with status 1 and a message when any of the following
happens: an ``SIGNOFF_*`` variable is missing, ``python3`` or the model's
files are missing, a simulation fails or prints no figure it should, a part
returns a missing or foreign key, or the model exits non-zero, prints no
header line, leaves out a figure or prints one that is not a finite number.
No figure is printed in that case, so a failed corner cannot pass a row.

3. Time
-------

The budget is 8 minutes of one core a corner, about half for each part, with
one ngspice run at a time. The times of the run by ``signoff sim`` at
typical are listed below. The machine was shared with other runs, so these
are upper figures.

=============================  ========
Part                           s
=============================  ========
rf part                        232
core part (DTC run 254 s)      451
whole bench (CPU)              687
=============================  ========

The whole bench is over its budget by the core part.
