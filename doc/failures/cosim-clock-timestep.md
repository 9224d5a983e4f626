# Cosimulation stopped on its control clock

The first two full runs of the cosimulation bench (maize_ctrl in Icarus through d_cosim, whole
circuit at tt) stopped with "Timestep too small" after about 28 min, both at the start of the 384th
falling edge of the 50 MHz control clock (7.67 us), which came from a pulse source. Moving the clock's
phase by 0.7 ns did not help, and a digital-only copy of the deck ran past that point.

Fix: the control clock comes from a smooth behavioural source (a tanh of a sine, 100 ps edges) that
sets no breakpoints. The run then finished (make cosim, 2026-12-20, 56 min, no chip error after
either release). The failed runs were scratch runs and were not kept.
