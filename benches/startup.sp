* MAIZE bias start-up from a supply ramp, with a clocked latch pair on VBN

* parameters
.param rate_level = {chip_rate > 300 ? vdd : 0}
.param period = {1u / chip_rate}
.param ramp = 1u
* the 5 us limit and a quarter microsecond more, a few loop time constants, to show the swing stays
.param stop = 5.25u
.csparam target = {0.2 * vdd}
.csparam period = {period}
.csparam ramp = {ramp}
.csparam stop = {stop}
.csparam tstep = {period / 40}

* supply, reference and pins, all ramped with the supply
Vdd VDD 0 pwl(0 0 {ramp} {vdd})
Iref VDD IREF pwl(0 0 {ramp} 50u)
Rref VDD IREF 10meg
Vrate rate_source 0 pwl(0 0 {ramp} {rate_level})
Rrate rate_source RATE 1k

* clock pins: a 600 mVppd sine at VDD-0.3 V that grows with the supply ramp, 50 ohm a side
* Behavioural sources scale the bench clock with the ramp; the IP's own clkin follows.
Vramp ramp_fraction 0 pwl(0 0 {ramp} 1)
Bckp ckp_source 0 v = v(ramp_fraction) * ({vdd} - 0.3 + 0.15 * sin(2 * pi * {chip_rate} * 1e6 * time))
Bckn ckn_source 0 v = v(ramp_fraction) * ({vdd} - 0.3 - 0.15 * sin(2 * pi * {chip_rate} * 1e6 * time))
Rckp ckp_source CKP 50
Rckn ckn_source CKN 50

* bias and clock, as in maize_top
XBIAS VDD 0 IREF RATE VCKH VBN VBM VBL RSW RSWB VBN maize_bias
XCLK VDD 0 CKP CKN CK CKB VBN RSW RSWB VCKH maize_clkin

* watched latch pair, toggling, driving the code buffer as Q10 does
XMASTER VDD 0 SP SN CKB CK MP MN VBN RSW RSWB maize_latch
XSLAVE VDD 0 MP MN CK CKB SN SP VBN RSW RSWB maize_latch
* The pair starts exactly balanced; a 1 ns kick after the ramp picks a state.
Ikick SN 0 pulse(0 20u {ramp + 20n} 100p 100p 1n 1)
XBUF VDD 0 SP SN PNP PNN VBN RSWB maize_buf

* the rest of the IP on VBN, CK, CKB, RSW and RSWB, lumped
* From the netlists: 20 register latches, 2 of them drawn out above, and rstin's 5 at a fifth of the
* tail. Their 18 x 10 + 5 x 2 tail fingers sit under the clock devices of each latch (two W=5 fingers a
* side in the register, W=2 in rstin), with the devices' drains on VDD in place of the read and hold
* pairs, so the tails sit at a latch tail's level and clkin drives every clock gate. Each latch also
* has an R_skew switch on RSW and two load switches on RSWB.
XTAILS held_tail VBN 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=190 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCKS VDD CK held_tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=36 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCKBS VDD CKB held_tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=36 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCKSR VDD CK held_tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKBSR VDD CKB held_tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSWS held_tail RSW held_tail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRSWSR held_tail RSW held_tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSWBS VDD RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 m=36 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRSWBSR VDD RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Stage 3's reset pair, rstin's set pair, the XOR and rstin's input pair add 15 + 3 + 10 + 2 tail
* fingers, under pairs whose on side sits at the CML high level, VDD (W = 8 + 1.6 + 10 + 1). The XOR
* and the input pair add two load switches each on RSWB.
XGATETAILS gate_tail VBN 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=30 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGATES VDD VDD gate_tail 0 sky130_fd_pr__nfet_01v8_lvt w=20.6 l=0.15 ad=5.97 as=5.97 pd=41.78 ps=41.78
XGATESWBS VDD RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XGATESWBSR VDD RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads, as in maize_top, and the spine and data nets of a schematic register
CWVBN VBN 0 80f
CWRSW RSW 0 80f
CWRSWB RSWB 0 80f
CWVBM VBM 0 20f
CWVBL VBL 0 20f
* clkin to the register and rstin, and the register's own spine
CWCK CK 0 210f
CWCKB CKB 0 210f
CWVCKH VCKH 0 20f
* the watched slave runs to the buffer as Q10 does
cwire_mp MP 0 6f
cwire_mn MN 0 6f
cwire_sp SP 0 40f
cwire_sn SN 0 40f
* the modulator's upper quad puts two W=80 gates on each of PNP and PNN, about 0.2 pF
CWPNP PNP 0 220f
CWPNN PNN 0 220f

.option klu
.control
save vdd vbn ck ckb sp sn mp mn xbias.replica_out
tran $&tstep $&stop

* replica settling
* The band is taken around 0.2*VDD of the final supply, not around where the swing ends up.
let replica_swing = v(vdd) - v(xbias.replica_out)
let replica_error = abs(replica_swing - target) / target
meas tran replica_last_error find replica_error at=$&stop
meas tran final_vbn find v(vbn) at=$&stop
meas tran peak_vbn max v(vbn)
if replica_last_error < 0.05
  meas tran replica_entry when replica_error=0.05 cross=last
else
  let replica_entry = stop
end

* latch swing, read and hold
* Sampled every half period, a tenth of a period before each CK edge, where the latch that is about
* to close ends its read phase and the other ends its hold. The grid runs back from the last CK rise.
meas tran last_rise when v(ck)=v(ckb) rise=last
let last_sample = last_rise - 0.1 * period
let sample_count = floor((last_sample - ramp / 4) / (period / 2)) + 1
let grid = last_sample - (sample_count - 1 - vector(sample_count)) * period / 2
let slave_swing = abs(v(sp) - v(sn))
let master_swing = abs(v(mp) - v(mn))
set tranplot = $curplot
setplot new
set sampleplot = $curplot
let sample_time = {$tranplot}.grid
setscale sample_time
let slave_samples = interpolate({$tranplot}.slave_swing)
let master_samples = interpolate({$tranplot}.master_swing)
let slave_error = abs(slave_samples / {$tranplot}.target - 1)
let master_error = abs(master_samples / {$tranplot}.target - 1)
let outside = (slave_error ge 0.05) + (master_error ge 0.05)
let count = length(outside)
let last_outside = vecmax((outside gt 0) * (vector(count) + 1))
* In the band means a whole period in it at the end, both phases of both latches.
if last_outside < count - 1
  let latch_entry = sample_time[last_outside]
else
  let latch_entry = {$tranplot}.stop
end
* The last grid point is before a CK rise: the master ends its read there and the slave its hold.
let slave_read_error_pct = 100 * (slave_samples[count - 2] / {$tranplot}.target - 1)
let slave_hold_error_pct = 100 * (slave_samples[count - 1] / {$tranplot}.target - 1)
let master_read_error_pct = 100 * (master_samples[count - 1] / {$tranplot}.target - 1)
let master_hold_error_pct = 100 * (master_samples[count - 2] / {$tranplot}.target - 1)
setplot $tranplot

* settling time
* A swing still outside the band at the end gives the run length, which is above the limit.
let latch_entry = {$sampleplot}.latch_entry
let replica_settle_us = replica_entry * 1e6
let latch_settle_us = latch_entry * 1e6
let settle_us = replica_settle_us
if latch_settle_us > replica_settle_us
  let settle_us = latch_settle_us
end
let replica_error_pct = 100 * (replica_swing[length(replica_swing) - 1] / target - 1)
let slave_read_error_pct = {$sampleplot}.slave_read_error_pct
let slave_hold_error_pct = {$sampleplot}.slave_hold_error_pct
let master_read_error_pct = {$sampleplot}.master_read_error_pct
let master_hold_error_pct = {$sampleplot}.master_hold_error_pct
print replica_settle_us
print latch_settle_us
print settle_us
print replica_error_pct
print slave_read_error_pct
print slave_hold_error_pct
print master_read_error_pct
print master_hold_error_pct
.endc
.end
