# Extracted register three times slower than its schematic

The first drawn register extracted to 861 MOSFETs, 172 of them shorted dummies, because every finger
is its own device while the schematic's tails are single instances with m=. A 24-chip tt run at
500 Mchip/s took 165 s of ngspice against 51 s on the schematic. An 8-chip copy of the same deck
(2026-12-20) showed the same 5,270 Newton iterations at 9.4 ms each against 3.2 ms, so the cost was
per device, not in the time step. Dropping the 853 coupling capacitors under 0.1 fF saved only 6%, and
Gear integration was slower. At that rate a 128-chip run at 125 Mchip/s would have taken about 34
minutes and CI would have neared its two-hour limit.

Cause: fingers drawn narrow where nothing is matched (the tails as ten w=5 fingers, each W=20 load pfet
as four, the rate switch as two) and separate dummies on every pair's island.

Fix: those devices are drawn as few wide fingers, and the read and hold pairs share one island with
dummies only at its ends. The extraction has 492 MOSFETs (86 dummies), the matched pairs are still
ABBA, and a 24-chip tt run took 109 s, 2.15 times the schematic. The final CI still takes 65 min
(README, run times), over the 30-minute aim.
