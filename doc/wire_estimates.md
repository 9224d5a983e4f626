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
| QP, QN | stage 10's slave, 26 um inside row B, out of the register and on to the buffer at the XOR's end, about 90 um of met2 | 20 fF | maize_top |
| PNP, PNN | buffer to the modulator's upper quad | 20 fF | maize_top |
| VBM, VBL | bias block to the modulator | 20 fF | maize_top |
| RFP, RFN | modulator to the pads, about 100 um of wide met3 | 30 fF | maize_top |

With the spine, the clock gates and the CK-CKB coupling inside the register (139.9 fF of wiring on CK
and 134.5 fF on CKB in `signoff extract signoff/maize_lfsr.toml` on the register drawn finger for
finger, 2026-12-20) and the 60 fF outside it, each clock net carries about 0.4 pF in all, the
budget of the floorplan review.

The code leaves the register on QP/QN, which carry 14 and 15 fF of the register's own wiring in the
extraction, and the route to the buffer adds the 20 fF estimate above. The phase bench, which has no
register, loads the buffer's input with the same 20 fF.

## Benches with single latches

The skew, start-up and model benches run single latches, each from the drawn latch's own extraction
(build/gds/maize_latch.gds, written by the register's script), so the wires between them carry
estimates. Their clock nets carry 210 fF each (the spine's 150 fF and the outside run's 60 fF), and
their data nets 6 fF from a master to its slave and 12 fF from a slave to the next master, the
extracted register's figures rounded up.

## Output loads inside the register

Both outputs of every latch, of the XOR and of stage 3's master now carry the same diffusion. In a
latch the read pair's island ends on QN and the hold pair's island ends on QP, so each output has
two end strips and one shared strip (4.50 um2 and 18.6 um of perimeter). The end dummies sit on VSS
strips of their own. Stage 3's reset pair puts its idle side at the island ends, so QN sees one
shared strip, and QP gets a copy of that strip in two fingers that a VSS gate holds off, with their
sources on VDD. We avoid shorted dummies on an output because Magic gives a device whose drain and
source are one net the whole net's diffusion as its source area, and the simulation then sees the
net's junctions twice.

The table compares both sides before and after this change, from `signoff extract
signoff/maize_lfsr.toml`. "Devices" is the junction and overlap capacitance of every extracted
device on the net, from an ngspice AC run at tt, 27 C, with the net at 1.62 V and every gate off.
"Wiring" is the sum of Magic's capacitors from the net to all others.

| Net | Diffusion as extracted (um2), before / after | Devices (fF), before / after | Wiring (fF), before / after | Total (fF), before / after |
|---|---|---|---|---|
| q5p (stage 5's slave) | 3.00 / 4.50 | 5.4 / 6.7 | 25.3 / 25.5 | 30.7 / 32.2 |
| q5n | 12.75 / 4.50 | 16.9 / 6.7 | 27.6 / 26.8 | 44.5 / 33.5 |
| d1p (XOR) | 12.75 / 4.50 | 16.9 / 6.7 | 25.1 / 24.1 | 42.0 / 30.9 |
| d1n | 3.00 / 4.50 | 5.4 / 6.7 | 24.4 / 24.9 | 29.8 / 31.6 |
| m3p (stage 3's master) | 3.00 / 6.90 | 5.4 / 11.1 | 15.8 / 18.9 | 21.3 / 30.0 |
| m3n | 28.35 / 6.90 | 37.5 / 11.1 | 24.5 / 21.4 | 62.0 / 32.5 |

What remains is wiring, 0.7 to 2.5 fF. Q5N runs to M6 through the channel beside the clock lines,
and m3n couples to the reset tail's track.
