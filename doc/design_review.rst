MAIZE design review
===================

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and
again later for the control sequences. Each finding below is kept with the case that fails, how bad it
is, what was done, and the test or run in this repository that covers it. A finding whose cover is not
built yet names the part that will carry it; that part is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1.62 V, ss, -40 C a body-affected follower puts CK high near 0.82 V, under the clock pair's
       floor of about 1.0 V, so the latch tails drop into triode and the swing steps at each edge.
     - blocks
     - The followers drive CK/CKB through 1 pF MIM capacitors onto a level set by a 1/20 replica of
       the latch's clock device standing on a resistor in place of the tail's Vds (the plan's fallback).
       An isolated-well follower at 50 mV overdrive would need about 250 um of width for 0.75 mA.
       CK high is 1.165 V at ss_cold and 1.164 V at ff_cold, 500 Mchip/s, in the operating-point table
       (make oppoints, 2026-12-20, extracted register with the floorplan's clock load).
     - Operating-point table (doc/operating_points.md, from chip runs at ss_cold and ff_cold); chip bench
       at ss_cold at both rates.
   * - R2
     - A replica without the clock transistor and R_skew sits at 0.82 V of tail Vds against 0.2 to
       0.3 V in the latches, so triode and channel-length losses never reach the loop.
     - costs margin
     - The replica in maize_bias carries the latch's whole stack: tail, R_skew with its switch, the
       read-side clock transistor held at CK high (VCKH, from the clock-level replica), the read
       transistor and the switched load.
     - Operating-point table (replica against latch tail Vds); swing in the chip bench.
   * - R3
     - An nfet-input OTA with inputs at 0.8 VDD cannot pull VBN down to the quartered tails' 0.6 V, so
       the loop rails at 125 Mchip/s.
     - blocks
     - The OTA drives a pfet current source into a diode-connected tail unit whose gate is VBN.
     - Loop bench at every corner and both rates (loop_stability); OTA nodes in the operating-point table.
   * - R4
     - A fixed R_skew loses three quarters of its threshold shift when the tails drop to a quarter, so
       master and slave can read together at 125 Mchip/s.
     - costs margin
     - R_skew is R_s + 3R_s with an nfet on RSW shorting 3R_s at 500 Mchip/s.
     - Skew bench (own row skew_dead_time): dead time between the read windows, 12 mismatch samples,
       both rates, ss_cold and ff_cold.
   * - R5
     - Modulator lower-pair gates biased from VBM leave the tail in triode.
     - costs margin
     - VBL comes from a diode-connected copy of the lower device standing on 0.25 V of res_high_po.
     - Operating-point table (modulator tail Vds); phase bench at every corner.
   * - R6
     - A ten-period RST with both edges in the retimer's aperture passes nine edges; from a state with
       Q3 = 0 the register starts one chip off.
     - blocks
     - maize_rstin ORs a second flip-flop into RSP, so a ten-period pulse gives 10 to 12 reset edges.
       The OR is a latch with a set pair (D14), so RSP-RSN keeps its swing through each clock edge.
     - Reset bench (own rows reset_start and reset_sweep); the chip bench holds RST for exactly ten
       periods.
   * - R7
     - A release on a clock crossing is taken at edge 12 at one corner and 13 at another, which reads
       as a false one-chip shift, or a best-alignment search hides a real one.
     - blocks CI
     - The chip bench releases RST half a period ahead of an internal CK rising edge (the clock's start
       phase and clkin's delay allowed for), and the post counts chip 0 a fixed LATENCY_EDGES after the
       first CK edge that follows the release, with no search.
     - Chip bench at every corner; pytest one-chip shift, early and late (tests/test_chips.py).
   * - R8
     - A freely fitted demodulation phase lands 180 degrees away on an inverted carrier, so the RF
       check passes a wrong code.
     - minor
     - The carrier phase is fitted only within 90 degrees of the documented code +1 phase.
     - pytest inverted carrier (all chips wrong) and the phase measurement's own inverted-carrier test.
   * - R9
     - The CI budget left out the Vmin search and the planted faults.
     - costs margin
     - Vmin search at 500 Mchip/s over 64 chips around the model's Vmin; faults on short benches.
     - CPU time of one chip run and the CI wall time in the README; the model bench's search takes five
       chip runs of 64 chips in three rounds at each slow corner (model_vmin).
   * - C1
     - From 500 to 125 Mchip/s, maize_ctrl releases RST while the external clock still runs at
       500 MHz; quartered tails then miss the 2 ns feedback path and the register can reach all zeros,
       which it never leaves, with ready high.
     - blocks
     - maize_ctrl gets a clock-stable input and holds RST until the chip clock has run at the new rate
       for at least ten periods.
     - maize_ctrl's testbench (logic_bench) checks on every cycle that RST falls only after
       clock_stable has been high for the whole count, against a reference model, with clock_stable
       dropping in every phase; the planted fault ctrl_early_release (the count not cleared) is
       caught by it.
   * - C2
     - A start-up figure taken against the swing's own final value passes a loop that settles at the
       wrong swing or never starts.
     - blocks
     - The start-up bench measures the time until the swing enters and stays within 5% of alpha*VDD,
       computed from the corner's supply, and prints a failing figure if it never does.
     - Start-up bench at every corner and both rates (startup).
   * - C3
     - A rate request during a running sequence either restarts too short a wait or is dropped, and
       ready then answers the wrong request.
     - blocks
     - Any new request drops ready at once, keeps RST high, sets RATE and restarts the full wait;
       ready answers the latest request only.
     - maize_ctrl's testbench (logic_bench) with requests in every phase, back-to-back and repeated,
       and a coverage count that fails on any phase without a request.

Review of the first whole circuit and of the floorplan
------------------------------------------------------

The first whole circuit was read again against the specification and the plan, with its benches rerun
and its measurements fed planted records (D1 to D19), and the floorplan budgets and the directions of
those repairs were read once more by hand (F1 to F5). Figures below name their run. "Schematic" means
the register as schematic latches with the floorplan's wire estimates, "extracted" means the drawn
register from Magic's capacitance extraction with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The loop and start-up benches copied VCKH onto the latch's clock with E-sources and loaded VBN
       with 343 tail fingers pinned at 0.25 V.
     - blocks
     - The loop bench wires the IP as maize_top does, with the replica gate brought out: VBN carries
       the real clkin, rstin, register, buffer and modulator, and the only break is the L/C injection.
       The start-up bench clocks a master-slave pair from clkin itself and drives the code buffer from
       the slave; the other 23 latches and the gated tails are kit devices under real clock devices,
       counted from the netlists, with their drains on real nodes.
     - loop_stability (45 deg at least): 49.0 to 79.9 deg, least at ff_cold, 125 Mchip/s; startup.
   * - D2
     - A loop with its sign reversed read 269 deg and passed.
     - blocks
     - The loop bench prints the loop gain's phase at 10 Hz, wrapped into (-180, 180], as its own row
       loop_sign (within 30 deg of 0), and the margin is 180 deg less the largest wrapped phase where
       the loop still has gain. The planted fault loop_sign swaps the OTA's inputs in maize_bias.
     - Own row loop_sign. With the loop broken at the VBN pin (E2) the swapped OTA latches the loop
       at a rail, so the loop bench reads loop_sign 180 deg and the replica 100 to 230% off, or no
       operating point at all at ss_cold, 125 Mchip/s; the fault is judged on startup, which never
       settles (5.25 us at every corner and rate), in `signoff run` (faults).
   * - D3
     - The start-up row judged the replica alone.
     - blocks
     - settle_us is the later of the replica entering the 5% band of 0.2*VDD and both latches' read
       and hold swings staying in it for a whole final period, sampled before every clock edge; a
       swing that never settles prints the run's length, which fails. Found the read-phase swing 6%
       low at ss_cold (design failure note "Read-phase swing 6% low at ss_cold").
     - startup (5 us at most): 1.28 to 1.69 us at every corner and rate.
   * - D4
     - Chips were timed on the circuit's own clock, so a swallowed internal edge read as 0 errors.
     - blocks
     - Chip n is placed on the bench clock's edge n0+n with the fixed latency; every internal edge
       interval and every internal edge's delay from its bench edge must lie within 5% of the period,
       and the edge counts must agree. The same in the reset measurement.
     - pytest: swallowed, extra and stopped edges, a drifting clock, a half-rate clock, in
       tests/test_chips.py and tests/test_reset.py.
   * - D5
     - An RF output of 3 uV still gave 0 RF chip errors.
     - blocks
     - A chip whose demodulated projection is under 50 mV counts as an error (the least real chip is
       about 170 mV, the carrier feedthrough under 0.1 mV).
     - pytest: 3 uV and 40 mV give all chips wrong, one weak chip placed first and last.
   * - D6
     - A 30% spike away from zero between equal chips read 0%.
     - blocks
     - Windows between equal chips take the larger of the spike toward zero and away from it.
     - pytest: planted spikes both ways and unequal spikes in both orders.
   * - D7
     - A record cut inside its last number, or a phase record cut at 19 of 30 ns, was read.
     - blocks
     - Every row must end with its newline, and every record must reach the stop time that its deck
       writes beside it (NAME.stop); a missing or garbled stop file fails.
     - pytest: tests/cases/cut_in_number.dat, a phase record cut at 19 and 29.9 ns.
   * - D8
     - The reset bench placed the RST edges on the CK edge at the pin and may never hit the retiming
       latch's aperture.
     - blocks
     - Both RST edges move together by a release phase, so RST stays high exactly ten periods, and the
       own row reset_sweep takes eight phases over one period at ss_cold and ff_cold, both rates. The
       phases are 250 ps apart at 500 Mchip/s, so they bracket the aperture without proving that a
       run lands in it.
     - Own row reset_sweep (0 stages off), with reset_start kept.
   * - D9
     - carrier_phase ran at 500 Mchip/s only.
     - minor
     - Own row carrier_phase_125, twelve samples at every corner.
     - Own row carrier_phase_125 (175 to 185 deg).
   * - D10
     - Every latch loses about half its held level when its read side opens, hidden at PNP-PNN by the
       buffer's limiting.
     - costs margin
     - Printed as race.dip_pct, the largest loss of a held level over every latch of the register
       (stage 3's master, with the reset pair's drains on its outputs, is the worst). The latch is not
       changed: a bleed on the read pair's source gives back threshold shift. At the crossed corner
       ff, 85 C, 1.62 V the last slave's dip reached the buffer output as a 6.5% spike. The buffer now
       starts with a latch-level stage, so two limiting stages stand between Q10 and PNP-PNN and Q10
       carries one W=10 pair: 2.4% there (24 chips, extracted). Design failure note "Clock-edge spike
       at ff, 85 C, 1.62 V".
     - Race bench (maize_lfsr configuration); crossed corners (doc/corners.md).
   * - D11
     - The race margin from a slave to the next master was 35 to 46 ps at ss_cold, 500 Mchip/s.
     - blocks
     - Bought in the data path: a 12 kohm res_high_po in front of each read gate of every latch. No
       clock current or threshold shift is spent. On the schematic the least margin at 500 Mchip/s is
       81 ps at ss_cold and 63 ps at ff_cold, 205 and 177 ps at 125 Mchip/s; on the extracted register
       it is 127 ps at ff_cold, 500 Mchip/s. Design failure note "Race margin short at ff_cold with a
       6 kohm gate resistor".
     - Own row race_margin (at least 50 ps, ss_cold and ff_cold, 500 Mchip/s, extracted register).
   * - D12
     - The XOR's followers needed isolated p-wells that nothing drew, and the XOR tail reached 0.145 V
       at ss_cold.
     - blocks
     - The followers are gone. B drives the lower pair straight from latch levels, so the on device
       sits in triode as a switch and the tail keeps 0.557 V or more at ss_cold, 500 Mchip/s (0.145 V
       before, operating-point table); in a scratch XOR deck the B path took 45 ps against 132 ps. No deep n-well is drawn, and two follower currents are saved.
     - Operating-point columns of the chip bench (op_xor_tail_min_v); chip bench at every corner.
   * - D13
     - The clock-level replica VCKH sat 45 to 75 mV below the real CK high.
     - costs margin
     - VCKH is vckm plus the replica current through R_H, while CK high is vckm plus the clock's
       amplitude at CK, which follows the clock net's load through the 1 pF coupling divider. With the
       floorplan's load (about 0.4 pF a net) VCKH had moved to 33 mV above CK high at tt, and the start-up
       bench, now judging the latches, found the read-phase swing 6% low at ss_cold, 500 Mchip/s. R_H is
       now sized for the amplitude under the drawn load (15% shorter): VCKH sits 10 mV above CK high at
       tt and 22 mV at ff, 85 C, 1.62 V, and the latches' read swing is within 1.8% of 0.2*VDD at ss_cold.
       It still does not track a different load; sensing the CK level needs a peak detector and an
       amplifier, left for a later revision of maize_clkin.
     - Start-up bench (startup, latch read and hold swing against 0.2*VDD at every corner); chip bench
       op_vckh_v against op_ck_high_v.
   * - D14
     - The single-ended reset OR was half a swing from its reference, and RSP-RSN rose to 44% of the
       swing at CK up in a mismatch sample.
     - blocks
     - The OR and its re-latch are one maize_latch_rst: it reads f1 in the slave phase and its set pair,
       driven by f2, forces it high, as stage 3's master does. It is differential and single-level, with
       no reference divider.
     - Reset bench (own rows reset_start and reset_sweep); mismatch_64.
   * - D15
     - The modulator tail was 88 fingers from one diode finger, 4.4 mA against the 4 mA commented, with
       about 5% spread a sample.
     - costs margin
     - Four diode fingers at 50 uA each, drawn as separate instances, mirror 1:20 into 80 tail fingers
       (3.61 mA at tt in the currents bench, since the tail sits at a lower Vds than the diodes; E15).
       The modulator falls by 0.4 mA and the bias core rises by 0.15 mA.
     - Carrier phase rows (12 samples a corner); power rows.
   * - D16
     - Wire estimates assumed a 15 um latch pitch, and several nets carried none.
     - costs margin
     - The register is drawn and extracted. The nets between undrawn blocks carry estimates from a
       floorplan in maize_top (doc/wire_estimates.md), the clock runs outside the register 60 fF a net.
     - Chip bench at every corner, extracted register.
   * - D17
     - The benches' 40 ps step draws a clock edge from six points.
     - minor
     - At ss_cold, 500 Mchip/s, on the schematic: spike 2.43% at 10 ps against 2.10% at 40 ps, so the
       chip bench reads spikes about 0.3 points low; dead time 60.7 ps at 10 ps, 60.8 ps at 5 ps and
       62.8 ps at 40 ps; race margin 81.4 ps at 10 ps against 84.3 ps at 40 ps. The race bench runs at
       10 ps and the skew bench at a period over 200 (10 ps at 500 Mchip/s); the chip bench keeps 40 ps
       for CI's time, and its spike limit keeps the 0.3 points in hand.
     - Single runs recorded here (scratch copies of the decks with the step changed).
   * - D18
     - CI took 38.8 min of wall time and 291 CPU-min.
     - costs margin
     - KLU for every transient deck (the chip deck 1.85 times faster on the extraction), the skew
       bench at half its points, the drawn register with fewer, wider fingers where nothing is matched
       (492 MOSFETs in the extraction instead of 861), and the chip deck's transient run once, not
       twice (M2). The last CI run (2026-12-20, commit ed9ce14) took 49.0 min of wall time with the
       model, carrier, logic and flow benches added; the chip runs of the run before it took 159
       CPU-min, and the longest run, a 125 Mchip/s chip run at 1.5 V, 1066 s. Not met: CI stays over
       its 30-minute aim, since the extracted register costs 2.15 times its schematic and no row may
       lose chips or samples.
     - README, run times of the final CI run.
   * - D19
     - make chip met every tt row and still ended in make's Error 1, so the plot was never drawn.
     - minor
     - signoff sim judges every chip row on the run it is given, so power_125 prints as missed on a
       500 Mchip/s run, and it has no option to judge one row. make chip now draws the plot whatever
       signoff sim returns, and signoff's printed row lines are the verdict; the project does not parse
       them.
     - make chip on a clean clone.
   * - F1
     - Rails sized for current density starve the far latches through ground drop.
     - blocks
     - met4 straps (VSS 15.4 um, VDD 8.8 um) fed at the middle of each row through met3 bridges. By hand
       the VSS drop from the port to any tail is at most 0.92 mV at tt and 1.12 mV at 1.98 V. The rails
       bench adds those resistances as ladders under schematic latches: at ss_cold, 128 chips, 0 chip
       and RF chip errors at both rates, spike 2.42% (500 Mchip/s) and 2.05% (125 Mchip/s), the far
       latches' VSS 0.83 mV and 0.24 mV above the port (make rails, 2026-12-20).
     - make rails (ss_cold, both rates, 128 chips).
   * - F2
     - Halving the clock edges or a larger R_skew would spend power or headroom that is not there.
     - blocks
     - The race margin came from the data path (D11). The repairs' current, against the first circuit's
       30.9 mW: XOR followers out (-0.2 mA at 500 Mchip/s), the reset OR as a latch with a set pair
       (+0.13 mA), the modulator 0.4 mA lower and the bias core 0.15 mA higher. The chip bench gives
       30.6 mW at tt, 500 Mchip/s, on the extracted register.
     - Rows power_500 and power_125.
   * - F3
     - A bleed on the read pair's source gives away race margin and threshold shift.
     - costs margin
     - No bleed. The dip is printed (D10) and the skewed threshold is unchanged.
     - Race bench dip_pct; skew bench dead time.
   * - F4
     - The clock nets carry 0.33 to 0.46 pF, not 0.15 to 0.25 pF, and part of them was simulated nowhere.
     - costs margin
     - The spine and the feed are drawn inside maize_lfsr (about 140 fF of wiring a net in the
       extraction, 34 fF of it between CK and CKB); the runs outside it keep 60 fF a net in maize_top.
     - Chip bench, extracted register; skew bench with 210 fF a clock net.
   * - F5
     - A fully differential OR would bring back the XOR's headroom problem.
     - blocks
     - The OR stays single-level: a latch with a set pair (D14).
     - Reset bench.

Findings while building the model, the control logic and the datasheet
----------------------------------------------------------------------

These were found by the runs and tests named in each row while the last parts were built, not by a
separate review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - M1
     - A model fed by a plain toggling flip-flop puts Vmin at ss_hot far too low: the flip-flop still
       toggled at 1.2 V with about 285 mV of margin, while the chip bench fails at 1.21 V because stage
       3's master is held at 1 by its idle reset pair as rstin's output shrinks.
     - blocks
     - The model's flip-flop run includes rstin and stage 3's master with its reset pair, and takes
       the least margin of four kinds of latch (the chip-error model document).
     - model_vmin at ss_cold and ss_hot.
   * - M2
     - The chip and rails decks ran their transient twice, because `.meas` lines in the netlist make
       ngspice in batch mode repeat the analysis after the control block's run.
     - costs margin
     - The measurements moved into the control block (design failure note "Chip bench simulated
       twice").
     - One "Initial Transient Solution" in each chip run's log.
   * - M3
     - A rate change and the rise of RST on one control edge would let RATE move while RST is still
       low at the analog pins.
     - blocks
     - RATE follows a request one control cycle later, so it moves only under RST.
     - logic_bench (contract check: RATE constant while ready, RST high before RATE moves).
   * - M4
     - clock_stable falling while MAIZE runs at the requested rate leaves ready high on a stopped or
       wrong chip clock.
     - blocks
     - maize_ctrl treats it as a lost clock: RST rises and ready falls, then the clock wait and hold
       run again with RATE unchanged.
     - logic_bench (clock_stable drops in every phase, counted by the coverage points).
   * - M5
     - The start-up bench's 5% band around 0.2*VDD is missed at the crossed corner ff, high R and C,
       -40 C, 1.98 V, 125 Mchip/s (hold phase 5.4 to 5.6% high).
     - minor
     - Three attempts (a trimmed divider, a longer tail, more loop gain) each moved another crossing
       or the loop margin out. A fourth, the register's tails drawn as the replica's fingers with the
       OTA's gain raised (E1, E2), settles it in 1.23 us, and it has left the pending list.
     - make crossed (start-up at the crossed corners).

Review of the signed-off IP
---------------------------

Once the whole specification was signed off, the netlists, the layout, the benches (with chip and
start-up runs read as waveforms), the model, the control logic, the flow and the datasheet were read
again for figures that say more than the circuit has. Each finding is kept with the failing case that
showed it, what was done, and what covers it now. The figures in the Fix column come from design runs
named there (schematic blocks, the register and the latch from their extraction); the sign-off figures
are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - E1
     - The drawn tails were four fingers of W = 12.5 um against the replica's ten of W = 5 um, which
       LVS cannot see, so every drawn latch ran 5 to 13% over 0.2*VDD on average at ss_cold
       (6.8% at worst at the end of its read phase, 15.1% at the end of its hold phase, 16-chip chip
       run before the redraw). The start-up row and the model judged a schematic stand-in.
     - costs margin
     - Every tail is drawn as ten fingers of W = 5 um (fifteen for stage 3's reset tail), every
       device is written one schematic line a drawn finger, and the replica takes the drawn clock and
       read fingers. The latch is also written alone and the skew, start-up and model benches run it
       from its own extraction. Read and hold now sit at -3.0% and +2.0% on average at ss_cold,
       500 Mchip/s (chip bench, 128 chips). The 2% goal on the worst latch and phase is not met: the
       hold phase's tail sits I*R_skew (about 0.14 V) higher than the read phase's, so its current is
       3 to 5% larger whatever the replica does. Three attempts are recorded (latch_swing-1 to -3).
     - Own rows latch_swing (unmet, pending with its best figure) and startup on the drawn latch;
       the chip bench's latch record.
   * - E2
     - The loop bench broke only the replica tail's path from VBN; clkin's level replica closed a
       second loop inside the measured gain (ff_cold, 125 Mchip/s: 39.4 dB and 46.0 deg with both
       paths broken, 17.1 dB and 49.0 deg as written).
     - costs margin
     - The loop is broken at the bias block's VBN pin, through which both paths pass, by double
       injection; the DC gain agrees with the closed loop's sensitivity within 0.02 dB. The OTA's
       pfet loads went to L = 0.25 (gain 25 to 29 against 13.5 to 24), three quarters of the VBN
       source are switched off at 125 Mchip/s so the OTA output sits still across the rates, and the
       compensation is 4.9 pF with a series resistor (60% of the old area). Phase margin 66.1 deg at
       worst (ff_cold, 125), replica error 0.19% or less. The crossed-corner start-up now settles
       (fourth attempt, 1.23 us).
     - loop_stability, loop_sign and replica_error (at most 1%) at every corner and both rates;
       startup; make crossed.
   * - E3
     - The read and hold island ended on QN at both ends and its shorted dummies tied to QN, so QN
       carried about 10 fF more than QP in every latch; d1p and stage 3's master likewise.
     - minor
     - The read island ends on QN and the hold island on QP, dummies sit on VSS strips of their own,
       and stage 3's reset pair has its idle side at the ends with a held-off copy of its drain
       strip on QP. q5n/q5p went from 44.5/30.7 fF to 33.5/32.2 fF, m3n/m3p from 62.0/21.3 fF to
       32.5/30.0 fF (the wire estimates document).
     - The extraction table in the wire estimates document; LVS of the register.
   * - E4
     - rstin ran its five latches and input pair at the register's full tail, 1.97 mA at tt and
       500 Mchip/s, leaving 0.58 mW of power room.
     - costs margin
     - rstin's latches, OR and input pair run at a fifth of the tail (two tail fingers, loads five
       times larger); the reset tails stay on (P2). rstin draws 0.41 mA at tt, 500 Mchip/s (reset
       bench), and the chip bench gives 28.27 mW at tt, 500 Mchip/s on the redrawn register.
     - power_500 and power_125 at tt; every reset row.
   * - E5
     - QP/QN's route to the buffer had no load in the chip bench.
     - minor
     - 20 fF a net in maize_top and in the wire estimates document.
     - The chip bench.
   * - E6
     - The operating-point table came from 16-chip runs and missed the worst tail dip (0.141 V in
       64 chips against 0.153 V).
     - costs margin
     - The chip bench prints the least Vds of all 22 register tails over the coded record, and make
       oppoints runs 128 chips. 0.156 V at ss_cold, 500 Mchip/s on the redrawn register.
     - Own row tail_vds (at least 0.15 V, ss_cold, both rates); the operating-point table.
   * - E7
     - The reset rows stepped the release by an eighth of a period and judged start errors only.
     - costs margin
     - The reset bench bisects the release to the retiming latch's flip point (a 2 ps bracket in ten
       or twelve short runs) and runs the register from both sides of it; every record judges ten or
       more free edges. At ss_cold, 500 Mchip/s the flip point is 209 ps before the CK edge, with 0
       start and 0 step errors either side.
     - Own rows reset_step, reset_sweep_step, reset_flip and reset_flip_step.
   * - E8
     - RATE never changed at a sign-off corner, and the pin table let RST fall ten clocks after a
       RATE change.
     - costs margin
     - A rate bench changes RATE under RST both ways at the four corners: the swing settles within
       0.42 us at worst (ss_hot, 125 to 500 Mchip/s), and the pin table asks for that hold.
     - Own row rate_settle (at most maize_ctrl's 5.12 us wait).
   * - E9
     - The race measure skipped an edge whose input crossed before it, so a late input gave no
       figure.
     - costs margin
     - A crossing in the quarter period before the edge is scored as a negative margin (design
       failure note "Race measure dropped a late input").
     - pytest (a case that fails on the old code); race_margin, now at both rates.
   * - E10
     - model_vmin compared one collapse with itself: the model's block deck failed in the same 10 mV
       step as the chip bench, so the difference read 0 mV whatever the offset spread.
     - blocks
     - The model now predicts from laws fitted on block runs above the failure only (margins with
       the supply, the tails' Vds from clkin's level replica under the square law, the loop's range,
       the reset pair's leak), with the offset and jitter Monte Carlo on top; its Vmin moves with the
       offset sigma. Three attempts are recorded (model_vmin-1 to -3): the third gives 7.5 mV at
       ss_cold and 69.9 mV at ss_hot, so the row stays unmet at ss_hot with that figure. The search
       runs the nominal sample, as the model document says. make vmin_samples searched the twelve
       mismatch samples at ss_cold once: 1.275 to 1.315 V (median 1.285 V) against the model's 1% to
       99% range of 1.275 to 1.280 V, so the model's spread is too narrow (the chip-error model
       document).
     - model_vmin (pending at ss_hot with its best figure); pytest (Vmin against a tenfold sigma).
   * - E11
     - The datasheet's min, typical and max came from the locked rows only (power read 31.418 three
       times).
     - minor
     - The table is built from every run of the sign-off record, a line per rate, with the corners of
       its least and greatest value and its conditions.
     - pytest (the datasheet's table).
   * - E12
     - maize_ctrl dropped a request made on the two clocks after rst_n rises, and the bench exempted
       them.
     - minor
     - The port table says such a request is ignored, and the testbench asks for 125 Mchip/s on each
       of those edges and checks that ready rises at 500. A block with a one-stage synchroniser fails
       the bench with 4692 failures.
     - logic_bench (coverage bin for ignored early requests).
   * - E13
     - No RF output level, no RST hold after a RATE change, and residual carrier and race margin at
       500 Mchip/s only.
     - minor
     - The chip bench prints the weakest chip's RF level and the median chip's power into 100 ohm;
       the datasheet gives them for every corner and rate, and the rate bench's hold. The residual
       carrier and the race margin are run at 125 Mchip/s too. The model stays at 500 Mchip/s,
       because its transistor search at 125 Mchip/s costs about four times the CI's chip runs.
     - Own rows rf_level (at least 140 mV), residual_carrier_125 (stretch), race_margin at both
       rates.
   * - E14
     - The spectrum plot used the ideal carrier line and rectangular chips while its caption quoted
       the measured residual.
     - minor
     - make datasheet draws it with the record's worst residual carrier and buffer edge, and each
       caption names the run that made its records.
     - pytest (worst residual and edge picked in both orders).
   * - E15
     - Comments and the README quoted intended currents (latch tail 0.28 mA, modulator 4.0 mA,
       buffer 1.6 mA, followers 0.75 mA, rate ratio 4).
     - minor
     - They now quote the currents bench at tt: replica tail 250 and 70 uA (ratio 3.56), modulator
       3.61 mA, buffer tail 1.81 mA, followers 0.82 mA.
     - The currents bench (no row).
   * - E16
     - make chip printed other conditions' rows as missed and make's "Error 1 (ignored)".
     - minor
     - make chip sends signoff's printout to a log and prints the run's own figures, measured again
       from its records; a run that left no record fails.
     - make chip from a clean clone.
   * - P2
     - Switching the reset tails off from the pin would cut the reset's last edges.
     - blocks
     - The reset tails stay on; the power comes from rstin at a fifth of the tail (E4).
     - power_500 at tt; reset_flip and reset_flip_step.
   * - P3
     - Searching Vmin over mismatch in CI, and extracting every leaf, would pass CI's time limit.
     - costs margin
     - The mismatch search is a make target (make vmin_samples); CI keeps one nominal search at each
       slow corner. The README records each configuration's wall time.
     - The README's run times from the last clean-clone CI run.
