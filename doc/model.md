# Chip-error model

The model predicts the chance that a 64-chip run at 500 Mchip/s has a chip error, against supply, and
from it the minimum working supply (Vmin). It takes its parameters from three short block runs at the
corner being judged, and is then checked against a search of the chip bench on the transistors at the
same corner. The specification's row model_vmin asks the two Vmins to agree within 40 mV at ss_cold
and ss_hot.

## What fails at low supply

The chip bench was run below the specified supply to see what the model has to track, and mismatch
is not what stops the register. In the model's flip-flop run (below), CK's high level, which clkin's
replica sets through VCKH, falls with the supply (at ss_cold from 1.15 V at 1.62 V to 0.85 V at
1.28 V), and the latch tails lose their Vds (under 20 mV at 1.28 V at ss_cold, about 40 mV at 1.21 V
at ss_hot). The first latch to fail is stage 3's master. Its reset pair is idle but its tail has no
clock device above it, and rstin's output (RSP-RSN) shrinks at the same time (its highest value is
-0.03 V at 1.28 V against -0.15 V at 1.29 V at ss_cold). The reset pair then takes enough of the
master's current to force it to 1. A chip run at ss_hot and 1.2 V with the register's nodes saved
shows the same: stage 3's master is held at 1, Q3 to Q10 stay at 1 and the code stops. About 80 mV
lower at ss_cold the whole bias collapses: CK high is down to 0.75 V, the latch tails to a few mV and
the replica loop's OTA output to 0.23 V, out of its range. Either way the failure shows at the first
latch input that reads a wrong value, so the model's margin is taken there.

## Block runs

The model bench (`python3 -m maize.vmin`, run by signoff at each slow corner) writes each deck into
its own folder with signoff's header and netlist and runs it in ngspice on one thread, two at a time.

| Deck | Circuit | Result |
|---|---|---|
| benches/model_latch.sp | maize_bias, maize_clkin on the 50 ohm sine clock, maize_rstin with a ten-period RST, a toggling flip-flop whose master is a maize_latch_rst on RSP/RSN, and a plain master and slave after it; the other latches' clock load lumped | margins, data slopes and swing at one supply, clock levels and slope |
| benches/model_offset.sp | maize_bias and maize_clkin at rest, 48 separately instanced maize_latch copies held in their read phase at the clock levels from the flip-flop run, mismatch on with seed 41, a DC sweep of the common input | offset of each latch (the input at which its output crosses zero) |
| benches/model_noise.sp | maize_bias, maize_clkin with its lumped clock load, clock pins at their common mode | CK-CKB noise from 1 MHz to 10 GHz, and a check that res_high_po makes its thermal noise |

The margin of a latch is its differential input at the read pair's gates (after the 12 kohm gate
resistors) at the instant it closes, which is taken as the moment its read side falls through half of
the tail current. It is signed toward the value the toggling flip-flop should pass, and the least over
20 periods is kept for a rising and for a falling input. A latch that stops toggling therefore has a
negative margin, as large as the input it is stuck with. The flip-flop run gives four kinds of latch:
stage 3's master with its reset pair, the slave after it, and a plain master and slave.

The swing is half of the plain slave's settled peak-to-peak QP-QN. The jitter is an estimate: ngspice
has no periodic noise analysis and its devices make no noise in a transient, so the noise at the
crossing from .noise is divided by the clock's slope at the crossing in the flip-flop run. The
offsets barely move with the supply (a sigma of 9.9 mV at 1.25, 1.3 and 1.62 V at ss_cold), so they
are run once, at the corner's supply.

## Error probability and Vmin

A latch with Gaussian input offset of sigma and margins m_up and m_down decides wrongly with
probability

    P = Q(m_up / sigma) + Q(m_down / sigma)

while both margins are positive, and a run with n such latches fails with probability
1 - (1 - P)^n. maize/model.py uses the closed form to check a Monte Carlo of 20000 runs (numpy
generator, seed 1023). Each run draws one offset for each of the twenty register latches and one for
the XOR, which is added to stage 1's master that reads it. The jitter estimate times each latch's data
slope at closing gives a noise voltage on every decision, and a run counts the worst of its 17 rising
and 17 falling decisions (the transitions of 64 chips of the code). Stage 3's master and slave take
the margins of the reset kinds, the others the plain ones. The buffer is left out, since its offset
acts against the buffer's whole settled swing at the sampling point.

The probability is computed on a grid from 1.0 V to the corner's supply in 50 mV steps, and again at
10 mV steps inside each interval where it crosses 1%, 50% or 99%. Vmin is the supply where it falls
through 50%, interpolated linearly, because the transistors' search runs without mismatch and so
stands for the median sample. The 1% and 99% points are printed for the datasheet.

## Transistor search

The chip bench (benches/chip.sp at 500 Mchip/s, 64 chips, the drawn register from its extraction) is
run first at the model's Vmin plus and minus 40 mV, both at once. A run works when chip_errors,
rf_chip_errors and extra_crossings from maize.chips are all zero. If both ends agree, the pair steps
40 mV outward, at most four times. The bracket is then split by two runs at a time until it is 10 mV
wide, and the transistors' Vmin is its middle.

## Results

From `signoff sim` on a scratch configuration holding the model bench, 500 Mchip/s, 64 chips, the
extracted register. Swing, margin, offset and jitter are at the corner's own supply (1.62 V). The CI
run of 2026-12-20 on commit 2d38487 gave the same figures, with the bench taking 13.0 and 11.4 min on
a loaded machine.

| Corner | Model Vmin | Transistors work / fail | Difference | Offset sigma | Swing | Least margin | Jitter (estimate) | Wall time |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.285 V | 1.29 / 1.28 V | 0 mV | 9.9 mV | 310 mV | 306 mV | 0.73 ps | 8.0 min |
| ss_hot | 1.215 V | 1.22 / 1.21 V | 0 mV | 9.8 mV | 307 mV | 291 mV | 0.76 ps | 7.4 min |

Each corner took five chip runs in three rounds, about 1.5 to 1.8 minutes a round, after about
2.7 minutes of block runs (18 flip-flop runs of about 14 s, two at a time, then the offset and noise
runs). One corner is run with `signoff sim signoff/maize.toml model --corner ss_cold`, and its
error_probability.csv in the run folder holds the curve and the flip-flop run's levels against
supply.

The error probability falls from 1 to 0 within one 10 mV step at both corners, because the margins
jump from about -500 mV (a stuck latch) to about 230 mV or more, against an offset sigma of 10 mV.
The 1%, 50% and 99% points therefore lie in the same step, and the two Vmins land in the same 10 mV
interval. `python3 -m maize.blocks` runs the three block decks alone at the corner's supply and prints
the block figures, in about 40 s.
