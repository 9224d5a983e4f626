# model_vmin, attempt 2: VBN gain of both source devices, and stage 3's reset pair

## Change

Two changes to the laws of attempt 1. The VBN gain now counts both VBN source devices of the bias
block (the always-on one and the one switched off at 125 Mchip/s). Stage 3's master also loses the
current that its idle reset pair leaves on QN: rstin's idle level is taken to shrink with the tails'
current share, the reset pair is a square-law pair that steers its whole current at an input equal to
its conducting device's Vdsat, and its tail, with no clock device above it, keeps its current (1.67 to
1.71 times the replica's in the runs). The flip-flop deck prints the reset tail's current ratio and
that Vdsat.

## Runs

`signoff sim signoff/maize.toml model --corner ss_cold --samples 0 -j 1` and the same at ss_hot,
500 Mchip/s, 64 chips, the drawn register from its extraction, the latch of the flip-flop deck from
its own extraction, the other blocks as schematics, with the bias block's reworked OTA then in the
tree (run folders build/helper_model/attempt2_ss_cold and attempt2_ss_hot).

| Corner | Model Vmin (1% / 50% / 99%) | Transistors work / fail | Difference | Tail saturation / loop range ends (model) | Chip runs | Wall time |
|---|---|---|---|---|---|---|
| ss_cold | 1.237 / 1.234 / 1.231 V | 1.29 / 1.28 V | 51.5 mV | 1.334 / 1.327 V | 6 | 7.3 min |
| ss_hot | 0.925 / 0.918 / 0.911 V | 1.24 / 1.23 V | 316.8 mV | 1.412 / 1.061 V | 10 | 9.9 min |

## Result

Missed at both corners, by 11.5 mV (ss_cold) and 276.8 mV (ss_hot) beyond the 40 mV limit. The reset
leak makes the margins fall faster once the current share is under about one half, which moved the
ss_cold prediction up by 16 mV. The transistors still fail well before the laws do, at a replica tail
Vds of 0.3 to 0.45 of its Vdsat, where every block on VBN folds within one 10 mV step.

At ss_hot the laws are far off because the tails' Vds is extrapolated from runs that cannot show
what comes below them. Between 1.62 and 1.42 V the replica tail's Vds falls 0.21 V/V, and the fit
keeps that pace; in flip-flop runs below the fitted range (made by hand on the bias block before its
OTA was reworked) it falls 0.42 V/V from 1.35 to 1.30 V, 0.55 V/V
to 1.25 V and 0.8 V/V to 1.22 V. The cause is clkin's clock-level replica: its current source (W=2.5,
L=0.5, on VBN, under a pfet diode of W=2, L=1) has 329 mV of Vds at 1.62 V and about its Vdsat
(0.14 V) near 1.39 V at ss_hot, and at ss_cold it is already in triode at 1.42 V (67 mV against
88 mV). Its current, and with it VCKH and every tail's Vds, then falls faster than the supply.

The next law to try takes the tails' Vds as VCKH less the clock device's Vgs and the skew drop, with
VCKH set by the level replica's current under the same triode law, the replica source's Vds following
the supply less the pfet diode's VSG. It needs the level replica's node and device operating point
from the flip-flop run (clkin is a schematic).
