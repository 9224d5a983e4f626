# latch_swing, attempt 3: longer tails to close the read-hold split

## Change

To raise the tail's output resistance, and with it close the split between the read and the hold
phase, the latch tail, the replica's tail and the VBN diode were tried at L = 1 um with W = 10 um a
finger (the same W/L and finger count). This was run on a schematic copy only, since it would also
change the drawn register.

## Runs

Start-up bench at 500 Mchip/s, every block as a schematic (the watched pair too), 2026-12-20, on the
tree with attempt 2's bias block, and the same bench without the change for comparison:

| Corner | Tails | Read, slave / master (%) | Hold, slave / master (%) | settle_us |
|---|---|---|---|---|
| ss_cold | L = 0.5 | -1.43 / -1.32 | 3.41 / 3.39 | 1.40 |
| ss_cold | L = 1 | -22.5 / -21.6 | 7.70 / 7.17 | 5.25 (not settled) |
| ff_cold | L = 0.5 | -0.28 / -0.41 | 4.06 / 4.06 | 1.15 |
| ff_cold | L = 1 | -10.3 / -9.75 | 4.90 / 4.88 | 5.25 (not settled) |

## Result

Not adopted. The longer tail needs more Vds than the read phase leaves it (about 0.15 to 0.2 V at
ss_cold), so it drops into triode there and the read swing collapses, while the hold phase, with
0.14 V more, does not. The split cannot be closed at the tail without headroom the latch stack does
not have at 1.62 V; it needs a latch whose two phases see one tail Vds, which changes the drawn
register and the skewed-threshold scheme. The row stays unmet with its best figure from the sign-off
run (the README).
