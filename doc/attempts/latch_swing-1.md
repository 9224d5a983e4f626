# latch_swing, attempt 1: the register's tails drawn as the replica's fingers

## Change

The register's layout drew each latch tail as four fingers of W = 12.5 um where the replica and the
schematic latch use ten of W = 5 um, so the drawn tails carried 8 to 10% more current than the
replica at ss_cold. Every tail was redrawn as ten fingers of W = 5 um (fifteen for stage 3's reset
tail), and every other device of the register one schematic line a drawn finger.

## Runs

Chip bench at ss_cold, 500 Mchip/s, the register from its extraction, the other blocks as
schematics, 2026-12-20: `signoff sim signoff/maize.toml chip --corner ss_cold --at chip_rate=500
--at chips=N`, before the redraw with 16 chips and after it with 128. The figures are the watched
latches' swing against 0.2*VDD at the end of each read and hold phase (stage 1's master and slave,
stage 3's master, stage 5's master and slave, stage 10's slave).

| Layout | Read, mean / worst (%) | Hold, mean / worst (%) |
|---|---|---|
| tails of W = 12.5 um | +5.3 / 6.8 | +13.0 / 15.1 |
| tails of W = 5 um | -3.0 / 3.7 | +2.0 / 3.6 |

At ff_cold, 500 Mchip/s the redrawn register gives a worst of 3.5%.

## Result

Not met. The mean error fell from 9% to 0.5%, but the read phase sits about 5% under the hold phase,
so the worst latch and phase stays over 2%.
