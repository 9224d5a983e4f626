# Drawn latch tails wider than the replica's

The register's first layout drew each latch tail as four fingers of W = 12.5 um, while the schematic
latch and the replica in maize_bias use ten fingers of W = 5 um. LVS merges parallel devices and
compares the total width only, so the layout passed. SKY130's models are binned by width, and at
ss_cold the wide fingers carried about 8 to 10% more current than the replica's at the same VBN. In a
chip run at ss_cold, 500 Mchip/s (16 chips, extracted register, 2026-12-20, before the redraw) the
watched latches sat 5.3% over 0.2*VDD on average at the end of their read phase (6.8% at worst) and
13.0% over at the end of their hold phase (15.1% at worst).

Cause: the replica loop can only hold the swing of a latch that is the replica's copy, device for
device, and a netlist comparison cannot see a changed finger.

Fix: every tail is drawn as ten fingers of W = 5 um (fifteen for stage 3's reset tail), and every
other device of the register is written in its schematic one line a drawn finger, matched fingers as
separate instances. The replica half-latch in maize_bias takes the drawn latch's clock and read
fingers too. The chip bench now prints the watched latches' swing against 0.2*VDD from its latch
record (row latch_swing), and the single-latch benches run the drawn latch from its own extraction.
