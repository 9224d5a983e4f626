# model_vmin, attempt 1: margins scaled by the tails' current share

## Change

The model stopped reading its Vmin off flip-flop runs taken through the collapse. The flip-flop deck
now runs at nine supplies from 1.62 V down to 1.42 V and prints the operating point of the bias block
(replica tail Vdsat, OTA input device Vds and Vdsat, gm and gds of the VBN source and diode). The laws
were the margin line, the tails' Vds to second order, the triode overdrive demand
(V_ov - Vds)^2 / (2*Vds) against the OTA's room times the VBN gain, and every margin scaled by the
least latch tail's current share. The transistor search was given growing outward steps (40, 80,
160, 320 mV), since a 40 mV step could not reach the transistors' Vmin from a prediction far below it.

## Runs

`signoff sim signoff/maize.toml model --corner ss_cold --samples 0 -j 1` and the same at ss_hot,
500 Mchip/s, 64 chips, the drawn register from its extraction, the latch of the flip-flop deck from
its own extraction, the other blocks as schematics (run folders build/helper_model/attempt1_ss_cold
and attempt1_ss_hot).

| Corner | Model Vmin | Transistors work / fail | Difference | Loop range ends (model) | Chip runs |
|---|---|---|---|---|---|
| ss_cold | 1.218 V | 1.29 / 1.28 V | 67.4 mV | 1.328 V | 6 |
| ss_hot | 0.882 V | 1.24 / 1.23 V | 353.1 mV | 1.130 V | 12 |

## Result

Missed at both corners, by 27 and 313 mV beyond the 40 mV limit. The current share falls gently,
because a square-law tail in triode keeps much of its current, so the margins reach a few sigma only
when the extrapolated Vds is nearly zero. The transistors fold long before, at a replica Vds near 0.3
to 0.45 of its Vdsat. The VBN gain of this run counted only the always-on VBN source device; the bias
block had meanwhile gained a second, rate-switched one (XMPSR), so the loop's room was read about four
times too small. At ss_hot the second-order fit of the tails' Vds from 1.42 V up stays far above the
real Vds below 1.3 V, where clkin's level replica has left saturation and VCKH falls faster than the
supply.
