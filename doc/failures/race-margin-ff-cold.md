# Race margin short at ff_cold with a 6 kohm gate resistor

We bought the race margin in the data path with a series res_high_po in front of each latch's read
gates. With 6 kohm the scratch flip-flop deck at ss_cold, 500 Mchip/s, gave 75 ps, but the race bench
on the whole register gave 55 ps at ss_cold and only 44 ps at ff_cold (schematic with the floorplan's
wire estimates, 10 ps step, 2026-12-20). The slaves' margin is the smaller one, because a master's
output carries only its slave and drives it about 7 ps sooner.

Cause: at ff_cold the data is fastest while a latch still takes about 43 ps from the clock crossing to
close its read side, the same at both corners, so the delay we add must cover the fast corner, not the
slow one.

Fix: 12 kohm (w=0.35, l=11.1) in every latch. The race bench then gives 63 ps at ff_cold and 81 ps at
ss_cold at 500 Mchip/s, and 177 and 205 ps at 125 Mchip/s (`signoff sim signoff/maize.toml race
--corner CORNER --at chip_rate=RATE`, schematic, 2026-12-20). The feedback path's setup slack, about
0.5 ns at ss_cold, pays the extra 40 ps. The row race_margin (at least 50 ps, ss_cold and ff_cold,
both rates) keeps it in view.
