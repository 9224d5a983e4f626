# latch_swing, attempt 2: replica in the drawn latch's fingers and an OTA with more gain

## Change

The replica half-latch took the drawn latch's clock and read fingers (two of W = 5 um, two of
W = 2.5 um), the error amplifier's loads went from L = 0.18 to L = 0.25 for a gain of 25 to 29 in
place of 13.5 to 24, and three quarters of the VBN source are switched off at 125 Mchip/s so the OTA
output holds across the rates. The replica's own error fell to 0.19% or less at every corner and rate
(loop bench).

## Runs

Start-up bench with the watched pair from the drawn latch's extraction, the bias block and clkin as
schematics, 2026-12-20 (`signoff sim signoff/maize.toml startup --corner tt,ss_cold,ss_hot,ff_cold
--at chip_rate=125,500`), errors at the end of the run:

| Corner, rate | Read, slave / master (%) | Hold, slave / master (%) |
|---|---|---|
| tt 500 | -1.44 / -0.36 | 3.83 / 3.57 |
| ss_cold 500 | -3.64 / -1.67 | 2.73 / 2.22 |
| ss_hot 500 | -3.83 / -1.04 | 4.45 / 3.47 |
| ff_cold 500 | -0.52 / -0.30 | 3.59 / 3.50 |
| ff_cold 125 | -1.01 / -1.21 | 3.05 / 2.85 |

The chip bench at tt, 500 Mchip/s gave a read mean of -0.9% and a hold mean of +4.1% (5.6% at worst).

## Result

Not met. With the replica on its target the read phase comes to within about 1% of 0.2*VDD on
average, and the hold phase stays 3 to 4.5% over it. The split is the latch's own: in the read phase
the tail's current passes R_skew, so the tail sits about I*R_skew (0.14 V) lower than in the hold
phase, and the tail's output resistance turns that into 3 to 5% more current in hold.
