# Chip-error model

The model predicts the chance that a 64-chip run at 500 Mchip/s has a chip error, against supply, and
from it the minimum working supply (Vmin). Short block runs at the corner being judged, all of them at
supplies where the circuit still works, give the parameters of a few laws. The laws are then carried
down in supply to find where the register fails. The prediction is checked against a search of the
chip bench on the transistors at the same corner, and the specification's row model_vmin asks the two
Vmins to agree within 40 mV at ss_cold and ss_hot.

## What fails at low supply

Mismatch is not what stops the register. Below the specified supply the latch tails run out of Vds.
CK's high level, which clkin's replica sets through VCKH, falls with the supply, and so does the
replica tail's Vds. The level replica's own current source (W=2.5, L=0.5 on VBN, under a pfet
diode of W=2, L=1) runs out of Vds first, so its current and every level below it then fall faster
than the supply. At ss_cold the replica tail's Vds goes from 184 mV at 1.62 V to under 50 mV at
1.29 V, against a Vdsat near 95 mV. Once the replica tail is in triode, the loop raises VBN to hold
the current, and the OTA's output moves down until its input device leaves saturation. The rise also
reaches the reset pair's tail, which has no clock device above it and stays saturated, so its
current grows. At the same time rstin's idle output
(RSP-RSN) shrinks, and stage 3's reset pair starts to pull on QN. The first latch to fail is stage 3's master, held at 1. All of this
ends in a fold within one 10 mV step: at ss_cold the block runs show full margins at 1.29 V and a
stuck master at 1.28 V.

## Block runs

The model bench (`python3 -m maize.vmin`, run by signoff at each slow corner) writes each deck into
its own folder with signoff's header and netlist and runs it in ngspice on one thread, two at a time.

| Deck | Circuit | Result |
|---|---|---|
| benches/model_latch.sp | maize_bias, maize_clkin on the 50 ohm sine clock, maize_rstin with a ten-period RST, a toggling flip-flop whose master is a maize_latch_rst on RSP/RSN, and a plain master and slave after it; the other latches' clock load lumped | margins, data slopes and swing, clock levels, tail Vds, and the operating point of the bias block and the reset pair |
| benches/model_offset.sp | maize_bias and maize_clkin at rest, 48 separately instanced maize_latch copies held in their read phase at the clock levels from the flip-flop run, mismatch on with seed 41, a DC sweep of the common input | offset of each latch (the input at which its output crosses zero) |
| benches/model_noise.sp | maize_bias, maize_clkin with its lumped clock load, clock pins at their common mode | CK-CKB noise from 1 MHz to 10 GHz, and a check that res_high_po makes its thermal noise |

The flip-flop deck runs at nine supplies, from the corner's supply down to 0.2 V under it in 25 mV
steps. Every one of them must show positive margins: a run with a latch on the wrong side lies inside
the failure, and the bench stops with an error that names its supply. The offset and noise decks run
once, at the corner's supply.

The margin of a latch is its differential input at the read pair's gates (after the 12 kohm gate
resistors) at the instant it closes, which is taken as the moment its read side falls through half of
the tail current. It is signed toward the value the toggling flip-flop should pass, and the least over
20 periods is kept for a rising and for a falling input. The flip-flop run gives four kinds of latch:
stage 3's master with its reset pair, the slave after it, and a plain master and slave.

The operating point is averaged over the same 40 ns. It holds the replica tail's Vdsat, the OTA input
device's Vds and Vdsat, the gm and gds of the VBN source devices and of the VBN diode, the reset
pair's tail current against the replica tail's, and the Vdsat of the reset pair's conducting device.
From clkin's clock-level replica it holds the current, Vds and Vdsat of its VBN source (W=2.5,
L=0.5), the VSG and gm of the pfet diode above it, the current of the pfet mirror into VCKH, the Vgs
and gm of the nfet diode at the foot of the VCKH chain, and the clock's middle level (vckm). The bias
block, clkin and maize_latch_rst are schematics, so their devices can be read by name. The latch
itself may be an extraction, and only its nets (tail, sk, dpg, dng) are probed.

## Laws

Each law is fitted on the nine runs and evaluated from the corner's supply down to 0.8 V under it.
V is the supply.

Margin. The replica loop holds the swing at 0.2*VDD, so every latch's margin m and data slope follow
the supply on a straight line, m(V) = a + b*V.

Clock levels. The tails hang below the levels that clkin's level replica sets. Its source passes
K*(2*V_ov*Vds - Vds^2) in triode and K*V_ov^2 in saturation, with K taken from its printed current,
Vds and Vdsat in each run, and its Vds is the supply less the VSG of the pfet diode above it. The
diode follows a square law V_t + sqrt(I/K_p), with its overdrive taken as 2*I/gm, so
K_p = gm^2/(4*I). The current is found by bisection, mirrored into the VCKH chain by the measured
ratio, and sets

    vckm = V_t,n + sqrt(I_m/K_n) + R_low*I_m,   VCKH = vckm + R_high*I_m

where the nfet diode is treated as the pfet diode is, and R_low and R_high are the run's
(vckm - Vgs)/I_m and (VCKH - vckm)/I_m. Every one of these parameters is fitted to first order in V.
The replica tail's Vds is VCKH less a drop (the clock device's Vgs and the skew resistor's drop),
and the least latch tail's Vds (the plain slave's, over the record) is vckm less its own drop, both
drops fitted to first order. Above the failure the level source is close to saturation and the
levels follow the supply at about 0.35 V/V, but once it is well in triode they fall faster than the
supply.

Loop range. The replica tail in triode needs its gate overdrive raised by

    dV_ov = (V_ov - Vds)^2 / (2*Vds)

to keep its current. The OTA can lower its output until its input device leaves saturation, so its
room is r(V) = Vds_in - Vdsat_in, fitted to first order, and one volt of it moves VBN by
G = gm_source / (gm_diode + gds_diode + gds_source). VBN also drives the level replica's source, so
the rise lifts VCKH and with it the replica tail's Vds. The rise is the one at which the demand at
the raised levels meets the rise itself, found by bisection, and the loop holds while it stays within
G*r. The gate overdrive is then V_g = V_ov + rise.

Current share. The least latch tail, at its own Vds and the overdrive V_g, passes

    s = (2*V_g*Vds_latch - Vds_latch^2) / V_ov^2

of the replica's saturated current (V_g^2 / V_ov^2 if it is still saturated). Every margin and data
slope is scaled by s.

Reset leak. rstin's tails share the latches' headroom, so its idle level is |RSP-RSN|(V)*s, with the
level fitted to first order. A square-law pair with the whole current steered at an input V_sw (the
conducting device's Vdsat) leaves

    f = (1 - x*sqrt(2 - x^2)) / 2,  x = min(1, |RSP-RSN| / V_sw)

of its current on the off side. The reset pair carries k times the replica's current (k measured,
about 1.7 above the failure), so stage 3's master loses k*f of its saturated margin on its rising
decisions. The reset tail has no clock device above it and stays saturated, so the loop's rise grows
its current by (V_g/V_ov)^2 and V_sw by V_g/V_ov. In flip-flop runs made by hand below the fitted
range at ss_hot, k reaches 2.9 at 1.24 V while every other margin is still growing.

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

The probability is computed from the laws on a 5 mV grid down from the corner's supply, and again on
a 1 mV grid inside each interval where it crosses 1%, 50% or 99%. Vmin is the supply where it falls
through 50%, interpolated linearly. Because the margins reach zero gradually, Vmin depends on sigma:
with the same laws, ten times the offset spread moves it up.

## Transistor search

The chip bench (benches/chip.sp at 500 Mchip/s, 64 chips, the drawn register from its extraction) is
run first at the model's Vmin plus and minus 40 mV, both at once. A run works when chip_errors,
rf_chip_errors and extra_crossings from maize.chips are all zero. If both ends agree, the pair steps
outward by 40, 80, 160 and 320 mV, at most four times. The bracket is then split by two runs at a time
until it is 10 mV wide, and the transistors' Vmin is its middle.

Note that this search runs the nominal sample, with no mismatch. It is one point of the spread that
the model predicts, not its median. `make vmin_samples` searches the twelve fixed-seed mismatch
samples at ss_cold in the same way, starting from the nominal sample's Vmin, and compares them with
the model's 1% to 99% range. It takes about 40 minutes on four workers, so it is not part of CI.

The twelve samples' Vmin spread from 1.275 to 1.315 V (median 1.285 V, the nominal sample's),
while the model's 1% to 99% range is only 1.275 to 1.280 V, and 2 of the 12 fall inside it
(`make vmin_samples`, 2026-12-21, the chip bench on the extracted register, the vmin samples
document). The model's spread comes from the read pairs' offsets alone, against margins of about
300 mV, whereas the fold is set by headroom, which mismatch in the level replica, the tails and the
reset pair moves by tens of mV. The model's spread is therefore about seven times too narrow.

## Results

From `signoff sim signoff/maize.toml model --corner CORNER --samples 0 -j 1`, 500 Mchip/s, 64 chips,
the drawn register from its extraction and the flip-flop deck's latch from its own. Swing, margin,
offset and jitter are at the corner's own supply (1.62 V).

| Corner | Model Vmin (1% / 50% / 99%) | Transistors work / fail | Difference | Offset sigma | Swing | Least margin | Jitter (estimate) | Wall time |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.281 / 1.278 / 1.275 V | 1.29 / 1.28 V | 7.5 mV | 9.7 mV | 328 mV | 322 mV | 0.70 ps | 6.1 min |
| ss_hot | 1.167 / 1.165 / 1.164 V | 1.24 / 1.23 V | 69.9 mV | 9.7 mV | 327 mV | 314 mV | 0.73 ps | 6.8 min |

The row is met at ss_cold and missed at ss_hot. At ss_cold the level law places VCKH 40 to 70 mV
under flip-flop runs made by hand below the fitted range, so the close figure there does not by
itself show the law to be right. At ss_hot the level law follows such runs
within 10 mV down to 1.24 V, and the prediction falls short because rstin's idle level is scaled by
a current share above one and rises, where the runs show it falling as the reset pair's current grows.
The attempts so far are recorded with their runs as the row's attempts 1 to 3, and the laws above
are those of attempt 3, the closest at both corners.

Each corner took about 2.5 minutes of block runs (nine flip-flop runs, two at a time, then the
offset and noise runs) and then 5 or 6 chip runs of 1 to 1.5 minutes, two at a time. The
run folder holds block_runs.csv (the figures the laws are fitted on) and error_probability.csv (the
probability, the least margin and the laws' headroom against supply). `python3 -m maize.blocks` runs
the three block decks alone at the corner's supply and prints the block figures, in about 40 s.
