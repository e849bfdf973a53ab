Accumulator: d_cosim port order
===============================

The first co-simulation held ``p`` at 6 and ``code`` at 368 on every edge.
d_cosim with ``ivlng`` maps the first digital node of an instance's list to
the top bit of the Verilog vector, so the clock went to ``rst_n`` and the
outputs came out reversed. The deck now lists ``[rst_n_d clk_d]`` for
``in[1:0]`` and ``[c8_d ... c0_d p3_d ... p0_d]`` for ``out[12:0]``, and the
run matched the expected sequence on every edge.
