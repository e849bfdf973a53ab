Accumulator: unknown-output check in Icarus
===========================================

The testbench first reported every output as unknown while each bit was a
plain 0 or 1. Icarus 13 returns true for ``$isunknown`` applied to a
concatenation such as ``{p, code, residue}`` even when no bit is X or Z. The
check now reduces each output on its own with ``^`` and compares the result
with ``1'bx``.

A second failure in the same run came from the bench itself. It started
``rst_n`` at 0, so the reset never had a falling edge and the registers stayed
unknown. The bench now leaves ``rst_n`` unknown at time 0 and drives it low
1 ns later, which is also the case the reset test must cover.
