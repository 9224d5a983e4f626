# Chip bench simulated twice

The chip and rails decks printed their operating points with `.meas` lines in the netlist and ran the
transient from the control block. In batch mode ngspice then runs the analysis once for the control
block's `run` and again for the `.meas` lines, so every chip run cost twice its simulation. The logs
show it as two "Initial Transient Solution" lines. It was found while timing the model bench's chip
runs, and a ten-line RC deck gives the same.

Fix: the operating-point measurements moved into the control block after `run`, as `meas tran` with
the release and stop times passed by `.csparam`. A tt chip run of 16 chips at 500 Mchip/s now has one
transient (build/chipcheck, 66 s) and prints the same operating points. Every run time recorded before
2026-12-20's last CI run includes the second transient, so those times are about twice the
simulation's.
