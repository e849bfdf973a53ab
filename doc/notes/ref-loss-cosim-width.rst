Lost-reference deck: d_cosim output width
=========================================

The first ``ref_loss`` run with ``ctrl_cosim`` never left time 0. ngspice-45
printed the initial transient solution and then ran at full CPU with no time
step for 10 minutes, until the process was stopped. The same wrapper with
one output bit removed, either ``en`` or ``div_rst`` (32 bits), ran a
100 ns logic-only deck in under a second, so the hang follows the width of
the 33-bit ``out`` vector and not a particular output.

The deck now runs ``ref_loss_cosim``, which instantiates ``ctrl_cosim`` and
brings out only ``hold`` and ``pfd_rst`` as ``out[1:0]``. Any other deck
that puts ``ctrl_cosim`` itself in d_cosim will hang the same way.
