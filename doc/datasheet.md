# MAIZE datasheet

MAIZE generates the 1023-chip maximal-length code of x^10+x^3+1 and puts it onto a 2.45 GHz carrier by
biphase modulation, at 500 or 125 Mchip/s, from one 1.62 to 1.98 V supply over -40 to 85 C on SKY130.
Ten current-mode-logic flip-flops of skewed-threshold latches run the code, a CML buffer drives the
upper pairs of a Gilbert cell, and the Gilbert cell's lower pair takes the carrier. A replica-bias
loop holds every latch's swing at 0.2*VDD, and the rate pin switches every logic load by four, so the
logic tails follow the rate while the modulator's 3.61 mA (tt) stays fixed. A small CMOS sequencer,
maize_ctrl, drives the reset and rate pins from a control clock.

Every figure below names its run and its netlist. "Extracted" means the drawn register from its
capacitance extraction with the other blocks as schematics, "schematic" means every block as a
schematic, and "model" means maize/model.py or maize/spectrum.py fed by block simulations at the
same corner.

## Ports

Analog core:

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for every block |
| IREF | in | 50 uA into the pin | reference current |
| CKP, CKN | in | sine, 600 mVppd at VDD-0.3 V, 50 ohm a side | chip clock, 500 or 125 MHz |
| RST | in | CMOS, high = reset | held for ten or more chip clocks, released anywhere |
| RATE | in | CMOS, high = 500 Mchip/s | changed only while RST is high |
| LOP, LON | in | 2.45 GHz, 200 mV a side from 50 ohm | carrier, coupled by MIM capacitors |
| RFP, RFN | out | into 100 ohm differential and 200 fF a pad | modulated carrier |

maize_ctrl (CMOS, sky130_fd_sc_hd):

| Port | Direction | Use |
|---|---|---|
| clk | in | control clock, 10 to 50 MHz |
| rst_n | in | power-up reset, active low, asynchronous |
| request | in | one-cycle strobe on clk that asks for a rate; ignored on the first two rising edges of clk after rst_n rises |
| request_rate | in | the rate asked for (1 = 500 Mchip/s), sampled with request |
| clock_stable | in | asynchronous, from the chip clock's source: high while the chip clock runs at the rate that RATE asks for |
| rst | out | to RST |
| rate | out | to RATE and to the chip clock's source |
| ready | out | high while MAIZE runs at the rate of the latest request |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Chip rate (RATE high / low) | | 500 / 125 | | Mchip/s |
| Chip clock amplitude, differential | | 600 | | mVpp |
| Carrier | | 2.45 | | GHz |
| Carrier drive, each side from 50 ohm | | 200 | | mV |
| IREF | | 50 | | uA |
| RF load | | 100 ohm differential, 200 fF a pad | | |

Corners of the sign-off: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V,
85 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C). The crossed corners (ff at 85 C and
1.62 V, sf and fs at 1.62 V, and ss and ff with the other R and C) are in the corners document.

## Electrical characteristics

Least, typical and greatest value of each figure over every run of the sign-off record that it comes
from, a line for each chip rate, with the corners at which the least and the greatest fall. Typical is
the median at tt, blank where the figure is not run at tt. A blank rate is the bench's own 500 Mchip/s,
except for the rate-change line, which switches between both rates.

<!-- electrical table: written by `make datasheet` (maize/datasheet.py) -->
From the CI run of 2026-12-21 on commit d4e0dd2 (`signoff run signoff/maize.toml` in `make test`, clean clone, empty HOME).

| Parameter | Rate (Mchip/s) | Conditions | Min | Typ | Max | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| Chip errors after reset, 128 chips | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0 (ff_cold, ss_cold, ss_hot, tt) | 0 | 0 (ff_cold, ss_cold, ss_hot, tt) | chips | extracted |
| Chip errors after reset, 128 chips | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0 (ff_cold, ss_cold, ss_hot, tt) | 0 | 0 (ff_cold, ss_cold, ss_hot, tt) | chips | extracted |
| RF chip errors, 128 chips | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0 (ff_cold, ss_cold, ss_hot, tt) | 0 | 0 (ff_cold, ss_cold, ss_hot, tt) | chips | extracted |
| RF chip errors, 128 chips | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0 (ff_cold, ss_cold, ss_hot, tt) | 0 | 0 (ff_cold, ss_cold, ss_hot, tt) | chips | extracted |
| Buffer transitions crossing zero more than once | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0 (ff_cold, ss_cold, ss_hot, tt) | 0 | 0 (ff_cold, ss_cold, ss_hot, tt) | transitions | extracted |
| Buffer transitions crossing zero more than once | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0 (ff_cold, ss_cold, ss_hot, tt) | 0 | 0 (ff_cold, ss_cold, ss_hot, tt) | transitions | extracted |
| Clock-edge spike or reversal at PNP-PNN | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 1.847 (ss_hot) | 2.032 | 2.982 (ss_cold) | % of swing | extracted |
| Clock-edge spike or reversal at PNP-PNN | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 1.406 (ss_hot) | 1.573 | 2.513 (ss_cold) | % of swing | extracted |
| Buffer swing, differential peak-to-peak | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 870.7 (ss_cold) | 985.7 | 1117 (ff_cold) | mV | extracted |
| Buffer swing, differential peak-to-peak | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 909.7 (ss_hot) | 1051 | 1222 (ff_cold) | mV | extracted |
| Buffer edge, 10 to 90% | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 172.7 (ff_cold) | 221.5 | 295.4 (ss_hot) | ps | extracted |
| Buffer edge, 10 to 90% | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 662.6 (ff_cold) | 862.9 | 1128 (ss_hot) | ps | extracted |
| RF output, weakest chip, differential peak | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 164.6 (ss_hot) | 168.6 | 169.7 (ss_cold) | mV | extracted |
| RF output, weakest chip, differential peak | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 164.6 (ss_hot) | 168.7 | 169.6 (ss_cold) | mV | extracted |
| RF output power into 100 ohm, median chip | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | -8.674 (ss_hot) | -8.46 | -8.41 (ss_cold) | dBm | extracted |
| RF output power into 100 ohm, median chip | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | -8.675 (ss_hot) | -8.462 | -8.417 (ss_cold) | dBm | extracted |
| Power | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 21.12 (ss_hot) | 28.27 | 38.35 (ff_cold) | mW | extracted |
| Power | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 10.67 (ss_hot) | 13.33 | 16.91 (ff_cold) | mW | extracted |
| Drawn latches' swing against 0.2*VDD, worst | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 4.383 (ss_cold) | 5.562 | 8.368 (ss_hot) | % | extracted |
| Drawn latches' swing against 0.2*VDD, worst | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 3.643 (tt) | 3.643 | 4.202 (ff_cold) | % | extracted |
| Least latch tail Vds | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0.1571 (ss_cold) | 0.1974 | 0.2213 (ff_cold) | V | extracted |
| Least latch tail Vds | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0.1718 (ss_cold) | 0.2151 | 0.2422 (ff_cold) | V | extracted |
| Chip errors in 64 chips, mismatch samples | 500 | ss_cold, ss_hot, 24 mismatch samples in all | 0 (ss_cold, ss_hot) |  | 0 (ss_cold, ss_hot) | chips | extracted |
| Carrier phase between code states | 125 | ff_cold, ss_cold, ss_hot, tt, 48 mismatch samples in all | 180 (ss_hot) | 180 | 180 (tt) | deg | schematic |
| Carrier phase between code states |  | ff_cold, ss_cold, ss_hot, tt, 48 mismatch samples in all | 180 (ss_hot) | 180 | 180 (ss_cold, ss_hot, tt) | deg | schematic |
| Code feedthrough onto the carrier | 125 | ff_cold, ss_cold, ss_hot, tt, 48 mismatch samples in all | 0.001229 (ss_cold) | 0.009544 | 0.01888 (ss_hot) | % | schematic |
| Code feedthrough onto the carrier |  | ff_cold, ss_cold, ss_hot, tt, 48 mismatch samples in all | 0.00483 (ss_cold) | 0.01245 | 0.05452 (ss_hot) | % | schematic |
| Residual carrier | 125 | ff_cold, ss_cold, ss_hot, tt, 48 mismatch samples in all | -61.7 (ss_hot) | -60.16 | -58.13 (ss_hot) | dBc | model, from schematic phasors |
| Residual carrier |  | ff_cold, ss_cold, ss_hot, tt, 48 mismatch samples in all | -62.83 (ss_hot) | -60.09 | -57.81 (ss_hot) | dBc | model, from schematic phasors |
| Phase margin of the replica-bias loop | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 85.13 (ff_cold) | 89.09 | 92.9 (ss_cold) | deg | schematic, register extracted |
| Phase margin of the replica-bias loop | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 66.13 (ff_cold) | 69.64 | 73.78 (ss_cold) | deg | schematic, register extracted |
| Replica swing against 0.2*VDD | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0.03365 (tt) | 0.03365 | 0.1535 (ss_hot) | % | schematic, register extracted |
| Replica swing against 0.2*VDD | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0.0573 (tt) | 0.0573 | 0.1864 (ss_hot) | % | schematic, register extracted |
| Start-up, supply ramp to latch swing in band | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 1.139 (ff_cold) | 1.239 | 1.474 (ss_cold) | us | schematic, latches extracted |
| Start-up, supply ramp to latch swing in band | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 1.159 (ff_cold) | 1.228 | 1.62 (ss_cold) | us | schematic, latches extracted |
| Latch swing settling after a RATE change under RST |  | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0.0994 (ff_cold) | 0.1769 | 0.417 (ss_hot) | us | schematic, latches extracted |
| Race margin in the register | 500 | ff_cold, ss_cold, each at its own supply and temperature | 116 (ff_cold) |  | 157.6 (ss_cold) | ps | extracted |
| Race margin in the register | 125 | ff_cold, ss_cold, each at its own supply and temperature | 291.8 (ff_cold) |  | 418.1 (ss_cold) | ps | extracted |
| Dead time between master and slave read windows | 500 | ff_cold, ss_cold, 24 mismatch samples in all | 44.08 (ff_cold) |  | 72.25 (ss_cold) | ps | latches extracted |
| Dead time between master and slave read windows | 125 | ff_cold, ss_cold, 24 mismatch samples in all | 129.5 (ff_cold) |  | 235.6 (ss_cold) | ps | latches extracted |
| Stages off the start state after reset | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0 (ff_cold, ss_cold, ss_hot, tt) | 0 | 0 (ff_cold, ss_cold, ss_hot, tt) | stages | extracted |
| Stages off the start state after reset | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0 (ff_cold, ss_cold, ss_hot, tt) | 0 | 0 (ff_cold, ss_cold, ss_hot, tt) | stages | extracted |
| Free-running steps off the code after reset | 500 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0 (ff_cold, ss_cold, ss_hot, tt) | 0 | 0 (ff_cold, ss_cold, ss_hot, tt) | steps | extracted |
| Free-running steps off the code after reset | 125 | ff_cold, ss_cold, ss_hot, tt, each at its own supply and temperature | 0 (ff_cold, ss_cold, ss_hot, tt) | 0 | 0 (ff_cold, ss_cold, ss_hot, tt) | steps | extracted |
| Retiming latch's flip point against the CK edge | 500 | ff_cold, ss_cold, each at its own supply and temperature | -208.9 (ss_cold) |  | -114.2 (ff_cold) | ps | extracted |
| Retiming latch's flip point against the CK edge | 125 | ff_cold, ss_cold, each at its own supply and temperature | -657.6 (ss_cold) |  | -381.6 (ff_cold) | ps | extracted |
| Model Vmin against the transistors' Vmin |  | ss_cold, ss_hot, each at its own supply and temperature | 7.518 (ss_cold) |  | 69.92 (ss_hot) | mV | model and extracted |
<!-- end of electrical table -->

## Reset and rate change

While RST is high, stage 3 of the register loads 1, so ten clocks later the state Q1..Q10 is
0,0,1,1,1,1,1,1,1,1 whatever it was. The release is retimed inside on CK: call e0 the first rising CK
edge after RST falls, and the second rising edge after e0 launches the first chip of the code. The code
is Q10, with PNP-PNN positive for a 1, and RFP-RFN then sits about 165 deg from LOP-LON (the Gilbert
cell inverts, less its delay at 2.45 GHz).

A rate change resettles the replica-bias loop, so RATE moves only under RST. maize_ctrl sequences it:

| Phase | Control cycles | Time at 50 MHz | Ends when |
|---|---|---|---|
| start-up wait | 256 | 5.12 us | the count runs out |
| clock wait | 8 | 160 ns (20 chips at 125 Mchip/s) | clock_stable has been high on 8 cycles in a row |
| hold | 16 | 320 ns (40 chips at 125 Mchip/s) | 16 more cycles pass with clock_stable high |

rst rises and ready falls on the clock edge that takes a request, and rate follows one cycle later, so
RATE only changes while RST is high. rst falls and ready rises together, at least 280 cycles after the
request. A new request in any phase starts again from the start-up wait, so ready answers the latest
request only. If clock_stable falls while MAIZE runs, maize_ctrl raises rst and drops ready within four
cycles and runs the clock wait and hold again, with RATE unchanged. The chip clock's source must lower
clock_stable within 250 control cycles of a RATE change and raise it only once the chip clock runs at
the new rate. A slower control clock makes every wait longer.

After a RATE change the latches' swing settles back within 5% of 0.2*VDD in 0.42 us at worst (ss_hot,
125 to 500 Mchip/s; rate bench, CI run of 2026-12-21 on d4e0dd2), so RST must stay high at least that long after
RATE moves; maize_ctrl's 5.12 us start-up wait covers it about twelve times over.

maize_ctrl was run in Icarus through ngspice's d_cosim against the whole circuit at tt (schematic
register, carrier off), from power-up to ready at 500 Mchip/s and then through a request to
125 Mchip/s, with a model of the clock source following RATE (`make cosim`, 2026-12-20). The code at
PNP-PNN matched the reference after both releases (96 chips at 500 and 75 at 125 Mchip/s), and RST,
RATE and ready kept the contract above.

## Minimum supply

The register stops at 500 Mchip/s when the supply falls far enough that the latch tails' Vds run out.
clkin's level replica leaves saturation first, so CK's high level and every tail's Vds then fall
faster than the supply. The replica loop raises VBN to hold the current until its OTA runs out of
range, the reset pair's tail, with no clock device above it, draws more, and as rstin's idle output
shrinks stage 3's master is held at 1 and the code stops. The model takes laws for these from
flip-flop runs at nine supplies above the failure (from the corner's supply down by 0.2 V), carries
them down in supply, and finds where half of its mismatch draws fail a 64-chip run; the chip-error
model document gives the laws. The transistors' Vmin comes from chip-bench runs of 64 chips on the
extracted register, nominal sample, bisected to 10 mV.

| Corner | Model Vmin (1% / 50% / 99%) | Transistors work / fail | Difference (limit 40 mV) |
|---|---|---|---|
| ss_cold | 1.281 / 1.278 / 1.275 V | 1.29 / 1.28 V | 7.5 mV |
| ss_hot | 1.167 / 1.165 / 1.164 V | 1.24 / 1.23 V | 69.9 mV, unmet |

From the model bench in the CI run of 2026-12-21 on commit d4e0dd2. At ss_hot the laws do not yet
follow rstin's idle level near the fold, so the model's Vmin is 70 mV low there; the row stays unmet
after three recorded attempts. The twelve fixed-seed mismatch samples at ss_cold work down to 1.275
to 1.315 V (median 1.285 V; make vmin_samples on 2026-12-21, extracted register), a wider spread than
the model's 1% to 99% range of 1.275 to 1.280 V. The model covers 500 Mchip/s only; at 125 Mchip/s the transistors ran without error at
1.5 V at both slow corners (low_supply_125).

## Curves

Chip-error probability of a 64-chip run against supply, 500 Mchip/s (model, with the transistors'
Vmin from the extracted register marked; records from the model bench runs of `make datasheet` on
2026-12-21, which gave the CI run's figures to the last digit):

![chip-error probability](datasheet_probability.png)

The 1023-chip spectrum at both rates (model). The envelope has its nulls at the carrier plus and
minus the chip rate, and the lines are spaced by the chip rate over 1023 (489 kHz at 500 Mchip/s,
122 kHz at 125 Mchip/s). The carrier line of a balanced modulator is -60.2 dBc, since the code has one
more 1 than 0s. The plot takes the worst residual carrier that the carrier bench measured at each rate
over the four corners and twelve mismatch samples (-57.8 dBc at 500 and -58.1 dBc at 125 Mchip/s,
schematic phasors), and chips with linear edges as slow as the slowest buffer edge of the chip runs
(295 ps from 10 to 90% at 500 and 1128 ps at 125 Mchip/s, both at ss_hot, extracted register), all
from the CI run on d4e0dd2 (`python3 -m maize.datasheet spectrum`, run by `make datasheet`).

![spectrum](datasheet_spectrum.png)

Buffer output (PNP-PNN) and RF output (RFP-RFN) at tt, 1.8 V (extracted register, chip bench of 32
chips, `make datasheet` on 2026-12-21):

![500 Mchip/s](datasheet_wave_500.png)

![125 Mchip/s](datasheet_wave_125.png)

Power against supply at tt (extracted register, the same runs):

![power](datasheet_power.png)

## Layout

![maize_lfsr](maize_lfsr_layout.png)

The register is drawn with klayout.db in two folded rows of latches, 302 by 130 um (39,292 um2), with
the clock spine on met4 between the rows, fed at the middle. Read, hold and clock pairs are
common-centroid with end dummies on VSS strips of their own, every device is drawn finger for finger
as its schematic, and both outputs of every latch carry the same diffusion. The latch is also written
alone for the benches that run single latches. The other blocks are not drawn yet.
