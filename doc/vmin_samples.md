# Vmin of the mismatch samples at ss_cold

Written by `make vmin_samples` (python3 -m maize.vmin --table), which searches the chip bench's Vmin
for each fixed-seed mismatch sample at ss_cold, 500 Mchip/s and 64 chips, on the extracted
register, and sets the figures below against the model's 1% to 99% range. Do not edit it by hand.

| Sample | Works (V) | Fails (V) | Vmin (V) |
|---|---|---|---|
| 1 | 1.310 | 1.300 | 1.305 |
| 2 | 1.310 | 1.300 | 1.305 |
| 3 | 1.290 | 1.280 | 1.285 |
| 4 | 1.290 | 1.280 | 1.285 |
| 5 | 1.290 | 1.280 | 1.285 |
| 6 | 1.320 | 1.310 | 1.315 |
| 7 | 1.280 | 1.270 | 1.275 |
| 8 | 1.320 | 1.310 | 1.315 |
| 9 | 1.290 | 1.280 | 1.285 |
| 10 | 1.280 | 1.270 | 1.275 |
| 11 | 1.290 | 1.280 | 1.285 |
| 12 | 1.290 | 1.280 | 1.285 |

samples = 12
sample_vmin_low_v = 1.275
sample_vmin_high_v = 1.315
sample_vmin_median_v = 1.285
model_1pct_v = 1.28046
model_50pct_v = 1.27748
model_99pct_v = 1.27468
nominal_v = 1.285
inside_model_range = 2
