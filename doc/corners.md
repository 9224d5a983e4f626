# Crossed corners

The locked corners are tt, ss_cold, ss_hot and ff_cold, where slow transistors come with high
resistors and capacitors and fast ones with low. The specification's ranges also allow the crossings
below, so each block's shortest bench was run once at each of them, outside CI, by `make crossed`
(sweeps/crossed.toml). The register is the drawn one, simulated from its capacitance extraction; the
other blocks are schematics.

| Crossing | Process | R and C | Temperature | Supply |
|---|---|---|---|---|
| ff_hot_low | ff | low | 85 C | 1.62 V |
| ss_lowrc_cold | ss | low | -40 C | 1.62 V |
| ff_highrc_cold | ff | high | -40 C | 1.98 V |
| sf_low | sf | typical | 27 C | 1.62 V |
| fs_low | fs | typical | 27 C | 1.62 V |

## What failed, and what was done

At ff_hot_low the code buffer's output showed a clock-edge spike of 6.5% of the swing, over the 5%
limit, with no chip error. The last slave's read-side dip reached PNP-PNN through the buffer's single
stage. The buffer now starts with a latch-level stage (design failure note "Clock-edge spike at ff,
85 C, 1.62 V"), and the crossing is kept as two rows of the project's own in signoff/maize.toml,
spike_ff_hot_low and chip_errors_ff_hot_low, on the locked ff_cold corner at 85 C and 1.62 V. Nothing
else missed a row at any crossing.

## Results

All runs of 2026-12-20 on the final circuit, except the first line, which is the failing run before
the buffer's first stage.

Whole IP, chip bench at 500 Mchip/s, 64 chips (limits: 0 errors, spike at most 5%, swing at least
450 mVppd where the specification asks for it):

| Crossing | Chip errors | RF chip errors | Extra crossings | Spike (%) | Swing (mVppd) | Power (mW) |
|---|---|---|---|---|---|---|
| ff_hot_low, buffer of one stage | 0 | 0 | 0 | 6.50 | 862 | 27.1 |
| ff_hot_low | 0 | 0 | 0 | 2.43 | 882 | 27.9 |
| ss_lowrc_cold | 0 | 0 | 0 | 3.57 | 860 | 28.5 |
| ff_highrc_cold | 0 | 0 | 0 | 2.21 | 1106 | 35.4 |
| sf_low | 0 | 0 | 0 | 2.27 | 858 | 24.9 |
| fs_low | 0 | 0 | 0 | 2.45 | 878 | 26.0 |

Register, race bench at 500 Mchip/s (own row race_margin: at least 50 ps):

| Crossing | Race margin (ps) | Masters (ps) | Slaves (ps) | Largest read-side dip (%) |
|---|---|---|---|---|
| ff_hot_low | 113.2 | 113.9 | 113.2 | 66.7 |
| ss_lowrc_cold | 116.5 | 117.3 | 116.5 | 70.0 |
| ff_highrc_cold | 165.4 | 165.8 | 165.4 | 70.9 |
| sf_low | 138.1 | 138.5 | 138.1 | 70.1 |
| fs_low | 138.3 | 139.2 | 138.3 | 69.2 |

Buffer and modulator, phase bench at 500 Mchip/s (limit 175 to 185 deg):

| Crossing | Carrier phase (deg) | Code feedthrough (%) | Buffer swing (mVppd) | Modulator tail Vds (V) |
|---|---|---|---|---|
| ff_hot_low | 180.01 | 0.022 | 902 | 0.284 |
| ss_lowrc_cold | 180.00 | 0.011 | 892 | 0.272 |
| ff_highrc_cold | 180.00 | 0.006 | 1126 | 0.395 |
| sf_low | 180.00 | 0.015 | 888 | 0.310 |
| fs_low | 180.00 | 0.013 | 909 | 0.310 |

SKEW_TABLE

BIAS_TABLE

RESET_TABLE
