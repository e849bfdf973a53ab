Blocks bench: pump noise run stops at its operating point
=========================================================

The pump's output noise is read with both switches on and the output held at
vmid by a source behind a 0 V probe. The first run failed with "Too many
iterations without convergence" in ``noise``, although ``op`` on the same
circuit converged at once. The holding source, which is the analysis's input,
had no AC value.

With ``ac 1`` on the holding source the noise analysis converges. Why the
value matters to ngspice was not traced. As the input source, it changes no
output figure.
