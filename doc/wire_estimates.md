# Wire estimates

Only the register (maize_lfsr) is drawn. Its wires come from Magic's capacitance extraction, so the
benches carry no estimate inside it. Every net between the undrawn blocks carries an estimate in
maize_top, taken from the floorplan below at about 0.2 fF per um of met2 or met3 over substrate.

## Floorplan

The drawn register is 302 by 130 um, two rows of ten latches with the clock spine in the channel
between them and its ports at the middle of that channel. We place clkin and rstin against the
channel's middle on one side of the register, the bias block beside them, and the buffer and
modulator at the XOR's end, where Q10 leaves the register. The RF outputs run to the pads from there.

| Net | Run | Estimate (each net) | Where |
|---|---|---|---|
| CK, CKB | clkin to the register's feed point and to rstin, about 300 um of met2 | 60 fF | maize_top |
| VBN | across the register and to every other block, about 400 um | 80 fF | maize_top |
| RSW, RSWB | the same runs as VBN | 80 fF | maize_top |
| VCKH | clkin's level replica to the bias block's replica | 20 fF | maize_top |
| RSP, RSN | rstin to the register's feed | 20 fF | maize_top |
| PNP, PNN | buffer to the modulator's upper quad | 20 fF | maize_top |
| VBM, VBL | bias block to the modulator | 20 fF | maize_top |
| RFP, RFN | modulator to the pads, about 100 um of wide met3 | 30 fF | maize_top |

With the spine, the clock gates and the CK-CKB coupling inside the register (140.5 fF of wiring on CK
and 135 fF on CKB in `signoff extract signoff/maize_lfsr.toml`, 2026-12-20, before the fingers were
widened) and the 60 fF outside it, each clock net carries about 0.4 pF in all, the
budget of the floorplan review.

## Benches with schematic latches

The skew bench runs one flip-flop and ten toggling ones as schematics. Its clock nets carry 210 fF
each (the spine's 150 fF and the outside run's 60 fF), and its data nets 6 fF from a master to its
slave and 12 fF from a slave to the next master, the extracted register's figures rounded up.
