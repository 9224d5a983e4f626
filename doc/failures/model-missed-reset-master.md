# Model Vmin missed the reset master

The model's first block run was a plain toggling flip-flop on the real bias and clock input. At ss_hot
it still toggled at 1.2 V with about 285 mV of margin, while the chip bench (500 Mchip/s, 64 chips,
extracted register) fails at 1.21 V, so the model's Vmin sat well below the transistors'. A chip run at
ss_hot and 1.2 V with the register's nodes saved showed the cause: stage 3's master is held at 1. As
the supply falls, rstin's idle output (RSP-RSN) shrinks and the tails lose their Vds, and the master's
reset pair takes enough of its current to force it.

Fix: the model's flip-flop run (benches/model_latch.sp) holds rstin with a ten-period RST, stage 3's
master with its reset pair, the slave after it, and a plain master and slave, and the model takes the
least margin of the four. The model bench then gives 1.285 V at ss_cold and 1.215 V at ss_hot, in the
same 10 mV step as the transistors (CI run of 2026-12-20 on commit 2d38487). Figures of the first cut
come from scratch runs of the model bench made while building it; those runs were not kept.
