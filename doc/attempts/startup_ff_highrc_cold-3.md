# startup_ff_highrc_cold, attempt 3: more loop gain

## Change

The replica sits up to 2% above its target where the loop's DC gain is lowest, and that adds to the
hold phase's 4% at the crossing. To shrink the first part we lengthened the error amplifier's pfet
mirror for output resistance: XMPM and XMPO in maize_bias went from w=10 l=0.18 to w=28 l=0.5, at
the same W/L, and the VBN source XMPS followed them (w=28 l=0.5, twenty fingers), since it must rest
on the mirror's level. The divider kept alpha at 0.2.

## Runs

On a copy of the project with the change, 2026-12-20: start-up bench (schematic),
`signoff sim sweeps/crossed.toml startup --corner ff_highrc_cold,sf_low,fs_low --at chip_rate=125,500`,
and loop bench (schematic), `signoff sim signoff/maize.toml loop --corner ff_cold,ss_cold --at chip_rate=125`.

| Corner | Rate | settle_us | Replica (%) | Read, slave / master (%) | Hold, slave / master (%) |
|---|---|---|---|---|---|
| ff_highrc_cold | 125 | 1.43 | 0.42 | 0.04 / -0.16 | 4.00 / 3.82 |
| ff_highrc_cold | 500 | 1.12 | 0.37 | 0.00 / -0.02 | 3.49 / 3.51 |
| sf_low | 125 | 2.08 | 2.08 | 0.82 / 0.63 | 4.98 / 4.81 |
| sf_low | 500 | 1.52 | -0.14 | -4.42 / -4.47 | 1.11 / 1.13 |
| fs_low | 125 | 1.42 | 0.33 | -0.62 / -0.84 | 3.23 / 3.05 |
| fs_low | 500 | 5.25 (not settled) | 0.13 | -0.82 / -0.99 | 5.03 / 5.01 |

Loop: phase margin 41.0 deg at ff_cold, 125 Mchip/s (DC gain 17.8 dB), against the locked row's 45 deg;
51.2 deg at ss_cold, 125 Mchip/s.

## Result

Not adopted. The crossing now settles in 1.43 us with the hold phase at 4.0%, but fs_low at
500 Mchip/s leaves the band by 0.03%, and the loop's phase margin at ff_cold falls below the locked
row's limit. Of the three attempts this came closest: with the latches' read and hold phases about
4% apart and the read phase short of the replica by up to 4.5% at 500 Mchip/s, the spread over the
crossings stays near 9.5% against the band's 10%.

## Where this leaves the case

The band holds both phases of both latches within 5% of 0.2*VDD. The latch as drawn puts its two
phases about 4% apart, and its read phase at 500 Mchip/s short of the replica by a corner-dependent
0.5 to 4.5%, so no choice of centre or loop gain fits every crossing with room to spare. The mend is in
the latch (a hold phase that sees the read phase's tail Vds, or a replica of the clocked read phase),
which changes the drawn register. Every latch works at the crossing: the chip runs there have no error.
