# startup_ff_highrc_cold, attempt 1: divider trimmed to centre the latches

## Change

The top unit of the swing-reference divider in maize_bias was shortened from 84 to 83 um, so alpha
fell from 0.2000 to 0.1981 (about 1% less swing everywhere). The aim was to move the latches' hold
phase, 5.4 to 5.6% over 0.2*VDD at the crossing, back inside the 5% band, at the cost of the read
phase, which ran as low as 4.0% under it at sf_low and 500 Mchip/s.

## Runs

Start-up bench (schematic) on a copy of the project with the change, 2026-12-20:
`signoff sim sweeps/crossed.toml startup --corner ff_highrc_cold,sf_low --at chip_rate=125,500` and
`signoff sim signoff/maize.toml startup --at chip_rate=125,500`.

| Corner | Rate | settle_us | Read, slave / master (%) | Hold, slave / master (%) |
|---|---|---|---|---|
| ff_highrc_cold | 125 | 1.65 | 0.65 / 0.46 | 4.65 / 4.47 |
| ff_highrc_cold | 500 | 1.40 | -0.57 / -0.60 | 2.89 / 2.91 |
| sf_low | 125 | 1.47 | -0.46 / -0.63 | 3.61 / 3.43 |
| sf_low | 500 | 5.25 (not settled) | -5.02 / -5.09 | 0.49 / 0.48 |
| ff_cold | 500 | 5.25 (replica) | -1.38 / -1.56 | 2.51 / 2.50 |

The other locked corners settled in 1.36 to 1.68 us.

## Result

Not adopted. The crossing settles, but sf_low at 500 Mchip/s now leaves the band on the read side,
and at ff_cold and 500 Mchip/s the replica's settling time read as the run's length although it ended
0.30% under its target. The read and hold phases of one latch are about 4% apart, and the read phase
falls a further 0.5 to 4% short of the replica at 500 Mchip/s, so the spread over corners is about
9.7% against a band of 10%. Moving the centre trades one corner for another.
