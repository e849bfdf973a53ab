===================================
DTC: ibias disturbed by switching
===================================

The first schematic left the ``ibias`` diode node bare. The ramp sink and the
comparator tails share its gate line, and each reset pulled the node 30 mV
down and then 20 mV up, with a recovery of several nanoseconds, so the ramp
current at the next edge depended on the history. A 0.5 pF cap_cmim from
``ibias`` to vss now holds the node, and at typical it stays within 0.1 mV of
its settled 0.515 V at each rising edge of ``in``.
