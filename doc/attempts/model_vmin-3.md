# model_vmin, attempt 3: clock levels from clkin's level replica in triode

## Change

The tails' Vds are no longer fitted to second order in the supply. They now hang below the clock
levels, and the levels are carried down by the square law of clkin's level replica. The replica's
VBN source (W=2.5, L=0.5) passes K*(2*V_ov*Vds - Vds^2) in triode, its Vds is the supply less the
VSG of the pfet diode above it (W=2, L=1), and that VSG follows a square law in the source's own
current. The mirrored current sets vckm over the nfet diode and the lower resistor, and VCKH over the
upper one. The replica tail's Vds is VCKH less its drop (the clock device's Vgs and the skew drop),
and the least latch tail's Vds is vckm less its drop. The flip-flop deck now prints the operating
point of the level replica's devices by name (clkin is a schematic), and every parameter of the law
(K, V_ov, the diodes' thresholds and K from VSG and gm, the mirror ratio, the two resistances and
the two drops) is fitted to first order on the nine runs from 1.62 to 1.42 V.

The loop's VBN rise is now solved with the levels, since it also raises the level replica's
current. The same rise reaches stage 3's reset tail, which stays saturated, so the reset pair's
current grows by (V_g/V_ov)^2 and its switching voltage by V_g/V_ov.

## Runs

`signoff sim signoff/maize.toml model --corner ss_cold --samples 0 -j 1` and the same at ss_hot,
500 Mchip/s, 64 chips, the drawn register from its extraction, the latch of the flip-flop deck from
its own extraction, the other blocks as schematics (run folders build/helper_model3/ss_cold and
ss_hot). Both corners ran at once.

| Corner | Model Vmin (1% / 50% / 99%) | Transistors work / fail | Difference | Level source / replica tail saturation / loop range ends (model) | Chip runs | Wall time |
|---|---|---|---|---|---|---|
| ss_cold | 1.281 / 1.278 / 1.275 V | 1.29 / 1.28 V | 7.5 mV | 1.464 / 1.395 / 1.356 V | 5 | 6.1 min |
| ss_hot | 1.167 / 1.165 / 1.164 V | 1.24 / 1.23 V | 69.9 mV | 1.383 / 1.402 / 1.198 V | 6 | 6.8 min |

## Result

Met at ss_cold and missed at ss_hot by 29.9 mV beyond the 40 mV limit. This is the best of the
three attempts at both corners (51.5 and 316.8 mV for attempt 2, 67.4 and 353.1 mV for attempt 1),
so its law stands.

Flip-flop runs made by hand below the fitted range, on the same netlists as attempt 2's runs
(build/helper_model3/proto), check the level law itself. At ss_hot it gives VCKH within 8 mV of the
runs down to 1.24 V (0.955 V against 0.955 V at 1.25 V) and the replica tail's Vds within 9 mV. At
ss_cold it places VCKH 40 to 70 mV under the runs between 1.35 and 1.28 V, where the level source
has been in triode since about 1.46 V. The close ss_cold figure therefore does not by itself show
the law to be right there.

At ss_hot the same runs show every margin still growing at 1.24 V (least 320 mV), since the raised
VBN gives the latch tails more current than the replica's, while the reset pair's current ratio
climbs from 1.75 at 1.42 V to 2.93 at 1.24 V and rstin's idle level falls from 219 to 198 mV. The
law's ratio reaches about 2.7 at 1.24 V, and its rstin level is scaled by a current share above one,
so it rises where the runs show it falling. A law for rstin's level from its own tails' headroom
(its OR stage stacks more devices than a latch) is what the next attempt would need, with rstin's
tail operating point printed by the flip-flop deck.
