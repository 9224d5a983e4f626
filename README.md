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

Figures from the CI run of 2026-12-21 on commit d4e0dd2, `make test` on a clean clone with an empty
HOME: `signoff run` on signoff/maize_lfsr.toml (SIGNOFF PASS) and on signoff/maize.toml (SIGNOFF OPEN,
on the two rows below that stay unmet after three recorded attempts each). The chip, race, reset and
loop benches run the drawn register from its capacitance extraction, and the skew, start-up, rate and
model benches run the drawn latch from its own; every other block is a schematic. Each chip run is
128 chips with the corner's own supply and a maximum time step of 40 ps. One bench at one corner gives
the same figures with `signoff sim signoff/maize.toml chip --corner CORNER --at chip_rate=RATE --at
chips=128 --at vdd=VDD --at temp=TEMP --samples 0 -j 1`.

| Row (netlist) | Limit | tt 500 | tt 125 | ss_cold 500 | ss_cold 125 | ss_hot 500 | ss_hot 125 | ff_cold 500 | ff_cold 125 |
|---|---|---|---|---|---|---|---|---|---|
| chip_errors (extracted, chips in 128) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| rf_chip_errors, main_tt and main_corners (extracted) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| single_crossing (extracted, transitions) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| spike (extracted, % of swing) | 5 | 2.03 | 1.57 | 2.98 | 2.51 | 1.85 | 1.41 | 2.26 | 1.82 |
| buffer_swing (extracted, mVppd; row at ss 500) | 450 min | 986 | 1051 | 871 | 944 | 876 | 910 | 1117 | 1222 |
| power (extracted, mW; rows at tt) | 32 / 17 | 28.27 | 13.33 | 21.29 | 10.73 | 21.12 | 10.67 | 38.35 | 16.91 |
| rf_level (extracted, own row, weakest chip, mV peak differential) | 140 min | 168.6 | 168.7 | 169.7 | 169.6 | 164.6 | 164.6 | 168.3 | 168.5 |
| latch_swing (extracted, own row at ss_cold and ff_cold, worst %) | 2 max | 5.56 | 3.64 | 4.38 | 3.91 | 8.37 | 3.85 | 4.57 | 4.20 |
| tail_vds (extracted, own row at ss_cold, least of 22 tails, V) | 0.15 min | 0.197 | 0.215 | 0.157 | 0.172 | 0.174 | 0.191 | 0.221 | 0.242 |
| loop_stability (schematic, register extracted, deg) | 45 min | 89.1 | 69.6 | 92.9 | 73.8 | 87.3 | 71.4 | 85.1 | 66.1 |
| replica_error (own row, %) | 1 max | 0.03 | 0.06 | 0.11 | 0.10 | 0.15 | 0.19 | 0.08 | 0.06 |
| startup (drawn latches, us to the 5% band) | 5 max | 1.24 | 1.23 | 1.47 | 1.62 | 1.39 | 1.31 | 1.14 | 1.16 |
| reset_start and reset_step (extracted, own rows) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

In the same run:

- carrier_phase (schematic): 179.99 to 180.01 deg over twelve mismatch samples at each of the
  four corners, at both rates (limit 175 to 185). Code feedthrough onto the carrier at most 0.055%.
- mismatch_64 (extracted): twelve fixed-seed samples at ss_cold and twelve at ss_hot, 500 Mchip/s,
  64 chips: 0 chip errors in all 24.
- power_500 and power_125 at tt: 28.27 and 13.33 mW, 3.73 and 3.67 mW under the limits. rstin draws
  0.41 mA at tt and 500 Mchip/s (reset bench), against 1.97 mA before it ran at a fifth of the tail.
- model_vmin (model against the extracted register, at most 40 mV): the model's Vmin is 1.278 V at
  ss_cold and 1.165 V at ss_hot; the chip bench (500 Mchip/s, 64 chips, nominal sample) works at 1.29
  and 1.24 V and fails at 1.28 and 1.23 V. The difference is 7.5 mV at ss_cold and 69.9 mV at ss_hot,
  so the row stays unmet at ss_hot after three recorded attempts (signoff/pending, the chip-error
  model document). model_swing (own row): 326.6 mV (ss_hot) to 385.3 mV (ff_cold) against 280.
- latch_swing (own row, at most 2%, ss_cold and ff_cold): 3.91 to 4.57%. The read phase sits 0.7 to
  2.1% under 0.2*VDD on average and the hold phase 2.7 to 3.8% over it. It stays unmet after three
  recorded attempts (signoff/pending). At ss_hot and 500 Mchip/s one latch reaches 8.4%, outside the
  row's corners.
- race_margin (extracted, own row, at least 50 ps): 157.6 ps at ss_cold and 116.0 ps at ff_cold at
  500 Mchip/s, 418.1 and 291.8 ps at 125 Mchip/s. The register alone (register_race_margin in
  signoff/maize_lfsr.toml) gives 117.1 to 164.3 ps at tt, ss_cold and ff_cold.
- skew_dead_time (drawn latch, own row, at least 10 ps, twelve samples): 44.1 to 72.3 ps at
  500 Mchip/s and 129.5 to 235.6 ps at 125 Mchip/s, least at ff_cold.
- reset_sweep and reset_sweep_step (own rows): 0 at all eight release phases, ss_cold and ff_cold,
  both rates. reset_flip and reset_flip_step (own rows): the release bisected to the retiming latch's
  flip point, 208.9 ps (ss_cold) and 114.2 ps (ff_cold) before the CK edge at 500 Mchip/s and 657.6
  and 381.6 ps at 125, gives 0 start and 0 step errors from both sides.
- rate_settle (own row, at most 5.12 us): 0.10 (ff_cold) to 0.42 us (ss_hot) after a RATE change
  under RST. loop_sign (own row): within 0.03 deg of 0 everywhere.
- spike_ff_hot_low and chip_errors_ff_hot_low (extracted, own rows at ff, 85 C, 1.62 V): 2.36% and 0.
- low_supply_125 (stretch, extracted): 0 chip errors at 1.5 V, 125 Mchip/s, at ss_cold and ss_hot.
- residual_carrier and residual_carrier_125 (stretch, model from schematic phasors, at most -30 dBc):
  -62.8 to -57.8 dBc at 500 Mchip/s and -61.7 to -58.1 dBc at 125 Mchip/s, twelve samples at each of
  the four corners.
- logic_bench and logic_reset (Icarus): 0 failures and 0 unknown outputs. flow_violations, flow_setup
  and flow_hold (OpenROAD on sky130hd, slow and fast corners, 5% derate): 0 violations, worst setup
  slack 13.02 ns and worst hold slack 0.185 ns at a 20 ns control clock.
- The planted faults: lvtn off the read and hold island is caught by LVS; the OTA's inputs swapped
  latch the loop at a rail and are caught by startup (the swing never reaches its band, 5.25 us at
  every corner and rate); a swing-reference divider unit drawn 48 um in place of 84 um is caught by
  model_swing (67 mV at ss_hot against 327 mV); the clock-stable count not cleared in maize_ctrl is
  caught by logic_bench.

The whole list of rows is printed by `make test`. The crossed corners are in doc/corners.md; the
start-up case at ff with high R and C that stood unmet now settles in 1.23 us.

## Status

| View or check | State |
|---|---|
| Schematic (spice/, one block a file) | every block as transistors |
| Layout of maize_lfsr | drawn, 302 x 130 um, every device finger for finger as its schematic |
| Layout of maize_latch | drawn once in the register's script, and written alone for its own extraction |
| DRC (the kit's KLayout deck and Magic's full rules) | clean; neither deck has psd.5a (psdm 0.125 um round p-type diffusion and tap), which the script draws round every p-type diffusion and tap |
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
(ABBA) with end dummies on VSS strips of their own, and matched resistors are equal stripes side by
side. Every device is drawn finger for finger as its schematic, which writes one line a drawn finger,
because LVS merges parallel devices and cannot see a changed finger (every tail is ten fingers of
W = 5 um, as the replica's). The read pair's island ends on QN and the hold pair's on QP, so both
outputs carry the same diffusion. The script also writes the latch alone, with its ports labelled, to
build/gds/maize_latch.gds. The VSS and VDD straps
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
samples at ss_cold and compares them with the model's 1% to 99% range (doc/vmin_samples.md). Its
run of 2026-12-21 took 28 min: the samples work down to 1.275 to 1.315 V (median 1.285 V), against
the model's 1.275 to 1.280 V.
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

Run times, on this project's 8-core machine, from the CI run of 2026-12-21 on commit d4e0dd2 (an
earlier run on f84653e, which failed on the planted OTA fault's row before the fault moved to the
start-up bench, gave the same values.csv to the last digit). The whole CI (.ci/run on a clean
clone, empty HOME) took 49.4 min of wall time, against the specification's aim of 30 minutes:
signoff/maize_lfsr.toml about 1.5 min (DRC, LVS, extraction, the register bench at three corners and
its fault) and signoff/maize.toml 47.7 min (spec 43.2 min, faults 4.5 min), after 36 s of pytest.
A 500 Mchip/s chip run of 128 chips took 2.2 to 2.9 min and a 125 Mchip/s run 7.9 to 10.6 min; the longest
run was the stretch row's at ss_cold, 125 Mchip/s and 1.5 V, 673 s, and among the binding rows the
ss_cold 125 Mchip/s run, 633 s. The model bench took 7.7 min at ss_cold and 8.4 min at ss_hot (nine
flip-flop runs, then five or six chip runs of 64 chips), each reset run at the flip point 3.3 to
3.9 min, and each rate run 3.7 to 4.4 min. The 2.45 GHz
carrier sets the time step, so a 125 Mchip/s record costs four times a 500 Mchip/s one. Every transient
deck runs KLU and saves only the nodes its figures read.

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
