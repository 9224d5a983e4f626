# startup_ff_highrc_cold, attempt 4: more OTA gain, a rate-switched VBN source and the drawn latch

## Change

In maize_bias the error amplifier's pfet loads went from L=0.18, W=10 to L=0.25, W=28, for an OTA
gain of 25 to 29 at the four corners in place of 13.5 to 24. The VBN source XMPS follows them, and
three quarters of its fingers are switched off with RATE, so the OTA output sits on the mirror's level
at both rates. The compensation is 4.9 pF with a series resistor in place of 8 pF. The replica's clock
and read devices are split into the drawn latch's fingers (two of W=5 and two of W=2.5).

The watched latch pair of the start-up bench now runs from the drawn latch's own extraction, which
draws every tail finger as the replica's, and the bench's lumped latches follow the netlists (20
register latches at ten tail fingers, rstin's five at two).

## Runs

Start-up bench, bias, clkin and buffer from their schematics and the watched pair from the drawn
latch's capacitance extraction, 2026-12-20:
`signoff sim sweeps/crossed.toml startup --corner ff_highrc_cold --at chip_rate=125`. To tell the
two changes apart, the same run was made with the bias block as it stood before (all else as above).

| Bias block | settle_us | Replica (%) | Read, slave / master (%) | Hold, slave / master (%) |
|---|---|---|---|---|
| this attempt | 1.23 | -0.03 | -1.10 / -0.02 | 3.60 / 3.13 |
| as before | 1.58 | 1.66 | -0.38 / 0.72 | 4.37 / 3.91 |

## Result

The crossing settles in 1.23 us, with the hold phase 1.4% inside the band. Most of the gain comes from
the drawn latch, whose tails now match the replica's: with the old bias block the crossing already
settles, but with its hold phase 0.6% from the band's edge. The bias changes take another 0.8% off the
hold phase and bring the replica to its target.
