# MAIZE

MAIZE is the code generator and biphase modulator of a short-range radar sensor on SKY130. Ten
current-mode-logic flip-flops run the 1023-chip maximal-length code of x^10+x^3+1 at 500 or
125 Mchip/s, and a Gilbert cell puts the code onto a 2.45 GHz carrier. Everything runs from one
1.62 to 1.98 V supply over -40 to 85 C. The circuit is hand-written SPICE on the kit's nfet_01v8,
nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1, and every block is simulated as transistors.

Every latch holds on a skewed threshold. A res_high_po resistor in the source of the read-side clock
transistor gives the hold pair the larger share of the tail at clock balance, so a latch reads only
well past the clock crossing, master and slave never read together, and the clock-edge spike at the
output stays small. The resistor is switched with the rate, so the skew holds at both rates.

```
CKP/CKN ─► clkin: two CML stages, followers, MIM onto a replica-set level ─► CK/CKB ─┬──────────┐
RST ─────► rstin: CMOS-to-CML, retiming flip-flop, one clock more ◄───────────────────┘          │
               └─► RSP/RSN ──────────────────────────────► lfsr: Q1..Q10, D1 = Q3 xor Q10 ◄─────┘
IREF ────► bias: mirrors, replica loop ─► VBN (every CML tail)               │ QP/QN (Q10)
RATE ────► bias: RATE buffers ─► RSW, RSWB (loads, skew resistors)          buf ─► PNP/PNN ─┐
               └─► VBM, VBL (fixed) ──────────────────────────────────────────────────────► mod ─► RFP/RFN
LOP/LON (50 ohm) ─► MIM ──────────────────────────────────────────────────────────────────┘   (100 ohm, pads)
```

## Results

Figures from the CI run of 2026-12-20 on commit 2d38487 ("Datasheet: minimum supply and the main
curves"), `make test` on a clean clone with an empty HOME: `signoff run` on signoff/maize_lfsr.toml
and on signoff/maize.toml, both SIGNOFF PASS. The chip, race and
reset benches run the drawn register from its capacitance extraction (extracted) with the other blocks
as schematics; the loop, start-up, skew and
phase benches have no register in them (schematic). Each chip run is 128 chips with the corner's own
supply and a maximum time step of 40 ps. One bench at one corner gives the same figures with
`signoff sim signoff/maize.toml chip --corner CORNER --at chip_rate=RATE --at chips=128 --at vdd=VDD
--at temp=TEMP --samples 0 -j 1`.

| Row (netlist) | Limit | tt 500 | tt 125 | ss_cold 500 | ss_cold 125 | ss_hot 500 | ss_hot 125 | ff_cold 500 | ff_cold 125 |
|---|---|---|---|---|---|---|---|---|---|
| chip_errors (extracted, chips in 128) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| rf_chip_errors, main_tt and main_corners (extracted) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| single_crossing (extracted, transitions) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| spike (extracted, % of swing) | 5 | 2.23 | 1.65 | 3.09 | 2.83 | 1.87 | 1.56 | 2.20 | 1.73 |
| buffer_swing (extracted, mVppd; row at ss 500) | 450 min | 975 | 1058 | 860 | 946 | 871 | 910 | 1104 | 1224 |
| power (extracted, mW; rows at tt) | 32 / 17 | 31.42 | 14.33 | 23.96 | 11.63 | 23.28 | 11.35 | 42.94 | 18.45 |
| loop_stability (schematic, phase margin, deg) | 45 min | 72.9 | 54.4 | 70.2 | 52.7 | 79.9 | 58.1 | 66.8 | 49.0 |
| startup (schematic, us to the 5% band, latches and replica) | 5 max | 1.39 | 1.60 | 1.41 | 1.69 | 1.55 | 1.69 | 1.28 | 1.56 |
| reset_start (extracted, own row, stages off) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

In the same run:

- carrier_phase (schematic): 179.98 to 180.04 deg over twelve mismatch samples at each of the four
  corners (limit 175 to 185); carrier_phase_125 (own row): 179.99 to 180.01 deg. Code feedthrough onto
  the carrier at most 0.10%.
- mismatch_64 (extracted): twelve fixed-seed samples at ss_cold and twelve at ss_hot, 500 Mchip/s, 64
  chips: 0 chip errors and 0 RF chip errors in all 24; spike at most 3.49% (ss_cold), swing 787 to 956
  mVppd.
- race_margin (extracted, own row, at least 50 ps): 159.1 ps at ss_cold and 119.5 ps at ff_cold,
  500 Mchip/s; the largest read-side dip is 70.9% of a held level (stage 3's master). The drawn register
  alone (register_race_margin in signoff/maize_lfsr.toml) gives 121.5 to 171.2 ps at tt, ss_cold and
  ff_cold.
- skew_dead_time (schematic, own row, at least 10 ps, twelve samples): ss_cold 55.6 to 70.0 ps at 500
  and 164.9 to 214.8 ps at 125 Mchip/s; ff_cold 47.6 to 54.5 ps and 129.2 to 156.3 ps.
- reset_sweep (extracted, own row): 0 stages off at all eight release phases, ss_cold and ff_cold,
  both rates. loop_sign (own row): the loop gain's phase at 10 Hz is within 0.002 deg of 0 everywhere.
- spike_ff_hot_low and chip_errors_ff_hot_low (extracted, own rows at ff, 85 C, 1.62 V): 2.45% and 0.
- low_supply_125 (stretch, extracted): 0 chip errors at 1.5 V, 125 Mchip/s, at ss_cold and ss_hot.
- model_vmin (model against the extracted register, at most 40 mV): the model's Vmin is 1.285 V at
  ss_cold and 1.215 V at ss_hot; the chip bench (500 Mchip/s, 64 chips) works at 1.29 and 1.22 V and
  fails at 1.28 and 1.21 V, so the difference is 0 mV at both. The model's margins jump from a stuck
  latch's -500 mV to +230 mV or more within one 10 mV step, so the two Vmins land in the same step.
  Block figures at 1.62 V: read-pair offset sigma 9.9 and 9.8 mV, latch swing 309.5 and 306.8 mV,
  least margin 305.5 and 291.3 mV, clock jitter 0.73 and 0.76 ps rms (an estimate from .noise).
- model_swing (own row, at least 280 mV, the model's flip-flop block run): 306.8 mV (ss_hot) to
  371.0 mV (ff_cold).
- residual_carrier (stretch, model from schematic phasors, at most -30 dBc): -68.3 to -56.7 dBc over
  twelve mismatch samples at each of the four corners; -60.2 dBc is the balanced modulator's floor,
  since the code has one more 1 than 0s.
- logic_bench and logic_reset (Icarus): 0 failures and 0 unknown outputs. flow_violations, flow_setup
  and flow_hold (OpenROAD on sky130hd, slow and fast corners, 5% derate): 0 violations, worst setup
  slack 13.02 ns and worst hold slack 0.185 ns at a 20 ns control clock.
- The planted faults: lvtn off the read and hold island is caught by LVS; the OTA's inputs swapped is
  caught by loop_stability; a swing-reference divider unit drawn 48 um in place of 84 um is caught by
  model_swing, which shows the model's swing falling to 63 to 225 mV (ss_cold 182 mV against 310 mV);
  the clock-stable count not cleared in maize_ctrl is caught by logic_bench (40413 failures).

The whole list of rows is printed by `make test`. The crossed corners are in doc/corners.md, and one
of them (start-up at ff with high R and C, 125 Mchip/s) stands in signoff/pending as unmet, with three
recorded attempts.

## Status

| View or check | State |
|---|---|
| Schematic (spice/, one block a file) | every block as transistors |
| Layout of maize_lfsr | drawn, 302 x 130 um, every device finger for finger as its schematic |
| Layout of maize_latch | drawn once in the register's script, and written alone for its own extraction |
| DRC (the kit's KLayout deck and Magic's full rules) | clean |
| LVS (Magic and netgen) | match: the register 388 devices and 11 ports, the latch 29 devices and 11 ports |
| Extraction | capacitance only, about 3.2 pF of wiring |
| Extracted simulation | every chip, race, reset and loop bench runs the extracted register; the skew, start-up, rate and model benches run the extracted latch |
| Schematic simulation | bias, clkin, rstin, buffer and modulator |
| Model (chip-error probability, spectrum, residual carrier) | maize/model.py and maize/spectrum.py, fed by block runs at each corner; compared with the transistors' Vmin at ss_cold and ss_hot |
| Control logic maize_ctrl | RTL, self-checking testbench and reset test in Icarus |
| Its OpenROAD flow | sky130hd, slow and fast corners, 5% derate |
| Planted faults | layout (lvtn off the read and hold pairs), circuit (OTA inputs swapped, which latches the loop at a rail; swing-reference divider unit too short, which moves the model's swing) and logic (clock-stable count not cleared) |
| Datasheet | doc/datasheet.md, with its curves made by `make datasheet` |

## Blocks

| Block | Function |
|---|---|
| maize_bias | IREF mirrors, replica-bias loop (VBN), VBM and VBL, RATE buffers |
| maize_clkin | two CML stages, followers, MIM coupling onto a replica-set clock level (VCKH) |
| maize_rstin | RST to CML, retiming flip-flop, a second flip-flop ORed in by a latch with a set pair |
| maize_latch | skewed-threshold CML latch, 12 kohm gate resistors in front of the read pair; loads and R_skew switched with RATE |
| maize_latch_rst | stage-3 master with the reset pair |
| maize_xor | two-level CML XOR, lower pair driven straight from latch levels |
| maize_lfsr | ten flip-flops, D1 = Q3 xor Q10; drawn (layout/maize_lfsr.py) and simulated from its extraction |
| maize_buf | a latch-level stage, then the output pair, 1.81 mA at tt and 500 Mchip/s |
| maize_mod | Gilbert cell, 3.61 mA fixed at tt, 100 ohm differential load |

The latch swing is held at 0.2*VDD by the replica loop, so every tail follows VBN. At 1.8 V the
replica's tail, and every latch tail drawn as its copy, carries 250 uA at 500 Mchip/s and 70 uA at
125 Mchip/s (`signoff sim signoff/maize.toml currents --corner tt --at chip_rate=125,500`, the
operating point with the clock pins at their common mode). The ratio is 3.56 rather than the loads'
4, because the load switch's own resistance stays in series at 500 Mchip/s. rstin runs its latches
at a fifth of that tail, with loads five times larger. The modulator and the bias core do not follow
the rate.

The gate resistors delay each latch's data by a few tens of ps, so a latch has closed before the
latch in front of it changes its input. This buys the race margin without faster clock edges or a
larger threshold shift, which would cost power or the tail's last headroom at ss_cold.

## Layout

layout/maize_lfsr.py draws the register with klayout.db: one latch cell placed nineteen times, stage
3's master with its reset pair, and the XOR, in two folded rows of 26 um latches with the clock spine
on met4 in the channel between them, fed at the middle. Read, hold and clock pairs are common-centroid
(ABBA) with end dummies, and matched resistors are equal stripes side by side. The VSS and VDD straps
are met4, fed at the middle of each row, so the ground drop from the port to any tail stays under
1.2 mV by hand estimate (1.12 mV at 1.98 V); `make rails` simulates those resistances at ss_cold. The block is 302 by 130 um.

![maize_lfsr](doc/maize_lfsr_layout.png)

## Ports

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply |
| IREF | in | 50 uA into the pin | reference current |
| CKP, CKN | in | sine, 600 mVppd at VDD-0.3 V, 50 ohm a side | chip clock, 500 or 125 MHz |
| RST | in | CMOS, high = reset | held for ten or more clocks, released anywhere |
| RATE | in | CMOS, high = 500 Mchip/s | changed only while RST is high, and RST held at least 0.42 us after a change (the swing settles within that at every corner, rate bench) |
| LOP, LON | in | 2.45 GHz, 200 mV a side from 50 ohm | carrier |
| RFP, RFN | out | into 100 ohm differential and 200 fF a pad | modulated carrier |

## Control logic

maize_ctrl (rtl/maize_ctrl.sv) drives RST and RATE from a CMOS control clock and tells the chip
clock's source which frequency to run. After power-up and after every request it raises RST and waits
for the replica-bias loop to settle, then for the clock source to show the chip clock stable at the new
rate. It holds RST a little longer, releases it and asserts ready.

| Port | Direction | Use |
|---|---|---|
| clk | in | control clock, 10 to 50 MHz |
| rst_n | in | power-up reset, active low, asynchronous |
| request | in | one-cycle strobe on clk that starts a new sequence; ignored on the first two rising edges of clk after rst_n rises |
| request_rate | in | rate for that request (1 = 500 Mchip/s), sampled with request |
| clock_stable | in | asynchronous, from the clock source: high while the chip clock runs at the frequency that RATE asks for |
| rst | out | to the RST pin |
| rate | out | to the RATE pin and to the clock source |
| ready | out | high while MAIZE runs at the rate of the latest request |

The counts are parameters, and the times below are at 50 MHz. A slower control clock makes every
wait longer.

| Phase | Cycles | Time at 50 MHz | Ends when |
|---|---|---|---|
| start-up wait | 256 | 5.12 us | the count runs out (clock_stable is not watched) |
| clock wait | 8 | 160 ns (20 periods at 125 MHz) | clock_stable has been high on 8 cycles in a row (a low sample restarts the count) |
| hold | 16 | 320 ns (40 chips at 125 Mchip/s) | 16 more cycles pass with clock_stable high (a drop goes back to the clock wait) |

RATE follows a request one control cycle later, so it changes only while RST is already high. RST
falls at least 280 cycles (5.6 us) after a request, and only once clock_stable has been high for 24
cycles in a row; ready rises on the same edge. A new request in any phase drops ready on the edge that
takes it and starts again from the start-up wait, so ready always answers the latest request.

The timing contract with the clock source: it must lower clock_stable within 250 control cycles (5 us
at 50 MHz) of a RATE change, and raise it only once the chip clock runs at the new frequency. If
clock_stable falls while MAIZE is running, we treat it as a lost clock: RST rises and ready falls
within four control cycles, then the clock wait and hold run again with RATE unchanged. The source
should therefore lower clock_stable before it stops or disturbs the chip clock. rst_n forces RST high,
ready low and RATE to 500 Mchip/s at once, and the sequence starts on the third clock edge after rst_n
rises. The first two edges belong to the reset synchroniser, so a request on either of them is ignored
and ready rises at 500 Mchip/s; the testbench asks for 125 Mchip/s on each of those edges and checks
exactly that.

## Running

The project needs `signoff`, the project's sign-off tool, on PATH. Its last line is the verdict:
only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the
pending list. It also needs ngspice (45 was used), the SKY130 kit under $PDK_ROOT (sky130A), KLayout's
Python module (klayout.db), GNU make and Python 3 with numpy, scipy, matplotlib and pytest. The
control logic needs Icarus Verilog (13 was used), Yosys with read_slang, OpenROAD and the
OpenROAD-flow-scripts under $FLOW_HOME.

```
make chip     # the main job: chip bench at tt, 500 Mchip/s, 128 chips, and build/chip_tt.png
make test     # the tests: pytest, the layout, then signoff run on both configurations
```

`make layout` draws build/gds/maize_lfsr.gds and the latch alone, build/gds/maize_latch.gds.
signoff/maize_lfsr.toml judges both as drawn (DRC, LVS, extraction, the register's race margin), and
signoff/maize.toml judges the whole IP with the register's extraction in place of its schematic and
the latch's in the benches that run single latches. `make chip` prints the run's own figures (chips
compared, chip and RF chip errors, spike, swing, power, RF level, the drawn latches' swing and the
least tail Vds), measured again from the run's records, and ends with status 0 on a healthy run;
signoff sim's printout, which judges every chip row on the one run and so shows rows of other
conditions as missed, goes to build/chip_tt.log.

Longer runs are make targets outside CI: `make crossed` runs one short bench a block at the crossed
corners (doc/corners.md), `make rails` runs the chip bench with the register's rail resistance at
ss_cold, and `make oppoints` rewrites the operating-point table in doc/operating_points.md from
128-chip runs. `make vmin_samples` searches the transistors' Vmin of the twelve fixed-seed mismatch
samples at ss_cold and compares them with the model's 1% to 99% range; it has not been run yet.
`make cosim` runs maize_ctrl in Icarus, through ngspice's d_cosim, against the whole circuit at tt
with the schematic register and the carrier off. The controller takes the chip from power-up to ready
at 500 Mchip/s and then, on request, to 125 Mchip/s, while a model of the clock source follows RATE as
the contract asks. Its run of 2026-12-20 showed no chip error at PNP-PNN after either release (96
chips at 500 and 75 at 125 Mchip/s, the reference shifted by one chip gives 49 and 36 errors) and no
breach of the contract on RST, RATE and ready. It took 56 min of wall time on one ngspice thread. It
has not been run with the extracted register.
`make logic` runs maize_ctrl's Icarus testbench and reset test, and `make flow` builds it with the
stock OpenROAD flow (about 3 min) in build/flow/. `make datasheet` makes the datasheet's curves from
its own chip runs at tt and model runs at ss_cold and ss_hot (about 25 min), and fills its electrical
table from the last sign-off record. `signoff sim signoff/maize.toml model --corner ss_cold` runs the
model bench at one corner (about 8 min), and `signoff sim signoff/maize.toml model_blocks --corner
ss_cold` its block runs alone (under a minute); the chip-error model document describes both.

Run times, on this project's 8-core machine, from the CI run of 2026-12-20 on commit ac7e9ea, which
gave the same figures as the run on 2d38487 above (the last run, on ed9ce14, gave them again in
49.0 min). The whole CI (.ci/run on a clean clone, empty HOME) took 50.3 min of wall time, against the specification's aim of 30 minutes. The 35 chip runs took
159 CPU-min. A 500 Mchip/s chip run of 128 chips took 222 to 264 s; a 125 Mchip/s run took 704 to
918 s, and the longest run was the stretch row's at ss_cold and 1.5 V, 1066 s. The model bench took
11.0 min at ss_cold and 9.3 min at ss_hot (five chip runs of 64 chips in three rounds each). Until
these runs every chip run simulated its transient twice (design failure note "Chip bench simulated
twice"), so the times recorded before them are about double. The 2.45 GHz carrier sets the time step,
so a 125 Mchip/s record costs four times a 500 Mchip/s one, and the extracted register costs about 2.15
times its schematic (492 MOSFETs against about 220 device instances). Every transient deck runs KLU and saves only the nodes its figures read.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, and maize_top.spice |
| benches/ | ngspice decks, one a bench |
| layout/ | maize_lfsr.py (the drawn register) and the script that draws its PNG |
| maize/ | reference, waveform reader, measurements, the model and its block runs, the spectrum, plots |
| rtl/ | maize_ctrl.sv, its testbenches and the script that runs them in Icarus |
| flow/ | the OpenROAD flow's configuration, constraints, run script and report |
| tests/ | pytest; tests/cases/ holds inputs the project writes; tests/faults/ the planted faults |
| signoff/ | maize.toml, maize_lfsr.toml, the locked limits and pending |
| sweeps/ | the crossed-corner configuration run by `make crossed` |
| doc/ | datasheet, chip-error model, design review, corners, operating points, wire estimates, design failure notes, the attempts on an unmet case |
