# startup_ff_highrc_cold, attempt 2: a longer latch tail

## Change

The latch's hold phase runs about 4% above its read phase because the tail sees more Vds in hold, so
we doubled the tail's length for output resistance at the same W/L: XMT in maize_latch and the
replica's XMRT in maize_bias went from w=5 l=0.5 to w=10 l=1 (ten fingers each). The divider kept
alpha at 0.2. The drawn register was not changed, so this is a schematic trial only; the start-up
bench simulates the latch's schematic.

## Runs

Start-up bench (schematic) on a copy of the project with the change, 2026-12-20:
`signoff sim sweeps/crossed.toml startup --corner ff_highrc_cold,sf_low --at chip_rate=125,500`.
The locked corners were not run, since the crossings already failed.

| Corner | Rate | settle_us | Read, slave / master (%) | Hold, slave / master (%) |
|---|---|---|---|---|
| ff_highrc_cold | 125 | 5.25 (not settled) | 8.15 / 8.84 | 12.83 / 12.63 |
| ff_highrc_cold | 500 | 5.25 (not settled) | -5.39 / -4.02 | 3.02 / 2.87 |
| sf_low | 125 | 5.25 (not settled) | 9.29 / 9.90 | 20.30 / 20.06 |
| sf_low | 500 | 5.25 (not settled) | -19.96 / -19.00 | -0.01 / -0.30 |

## Result

Not adopted, and far worse than the circuit as it is. The replica still settled within 2.5% of its
target, so the loop held, but the latches left it: at 125 Mchip/s both phases now sit 8 to 20% above
0.2*VDD, and at 500 Mchip/s the read phase falls up to 20% short. We did not trace the cause. Two
likely ones are the four-times larger tail's drain capacitance on the node that the clock pair
switches, and the long device's threshold against the short tails that VBN also feeds. A longer tail
alone does not centre the latches.
