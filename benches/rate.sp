* MAIZE RATE change under RST, 500 to 125 Mchip/s and back, with a clocked latch pair on VBN

* parameters
* The loop starts settled at 500 Mchip/s from the operating point. RATE falls at slow_edge and rises
* at fast_edge, and each rate is held for the 5.12 us start-up wait of maize_ctrl and a little more.
.param slow_edge = 0.6u
.param hold = 5.6u
.param fast_edge = {slow_edge + hold}
.param stop = {fast_edge + hold}
.param rate_edge = 1n
.csparam target = {0.2 * vdd}
.csparam slow_edge = {slow_edge}
.csparam fast_edge = {fast_edge}
.csparam stop = {stop}

* supply, reference and RATE through its source resistance
Vdd VDD 0 {vdd}
Iref VDD IREF 50u
Rref VDD IREF 10meg
Vrate rate_source 0 pwl(0 {vdd} {slow_edge} {vdd} {slow_edge + rate_edge} 0 {fast_edge} 0 {fast_edge + rate_edge} {vdd})
Rrate rate_source RATE 1k

* clock pins: a 600 mVppd sine at VDD-0.3 V, 50 ohm a side
* maize_ctrl drives RATE and the clock source's frequency select from one register, so the clock is
* taken to change frequency at the RATE edge, without a gap and with its phase continuous. RST stays
* high throughout, so the register sits held (lumped below) and only the watched pair toggles.
.param cycles_slow = {500e6 * slow_edge}
.param cycles_fast = {cycles_slow + 125e6 * hold}
Bcycles clock_cycles 0 v = time < {slow_edge} ? 500e6 * time : (time < {fast_edge} ? {cycles_slow} + 125e6 * (time - {slow_edge}) : {cycles_fast} + 500e6 * (time - {fast_edge}))
Bckp ckp_source 0 v = {vdd} - 0.3 + 0.15 * sin(2 * pi * v(clock_cycles))
Bckn ckn_source 0 v = {vdd} - 0.3 - 0.15 * sin(2 * pi * v(clock_cycles))
Rckp ckp_source CKP 50
Rckn ckn_source CKN 50

* bias and clock, as in maize_top
XBIAS VDD 0 IREF RATE VCKH VBN VBM VBL RSW RSWB VBN maize_bias
XCLK VDD 0 CKP CKN CK CKB VBN RSW RSWB VCKH maize_clkin

* watched latch pair, toggling, driving the code buffer as Q10 does
XMASTER VDD 0 SP SN CKB CK MP MN VBN RSW RSWB maize_latch
XSLAVE VDD 0 MP MN CK CKB SN SP VBN RSW RSWB maize_latch
* The pair starts exactly balanced; a 1 ns kick picks a state.
Ikick SN 0 pulse(0 20u 20n 100p 100p 1n 1)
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
save vbn ck ckb sp sn mp mn
tran 50p $&stop

* latch swing, read and hold, after each RATE edge
* Sampled every half period, a tenth of a period before each CK edge, as in the start-up bench; the grid
* runs back from the last CK rise before the next edge. A swing still outside the 5% band at the end of
* a segment gives the segment's length, which is above the 5.12 us wait.
let slave_swing = abs(v(sp) - v(sn))
let master_swing = abs(v(mp) - v(mn))
set tranplot = $curplot

* 500 to 125 Mchip/s
meas tran slow_last_rise when v(ck)=v(ckb) rise=last from=$&slow_edge to=$&fast_edge
let period = 8n
let last_sample = slow_last_rise - 0.1 * period
let sample_count = floor((last_sample - slow_edge) / (period / 2)) + 1
let grid = last_sample - (sample_count - 1 - vector(sample_count)) * period / 2
setplot new
set slowplot = $curplot
let sample_time = {$tranplot}.grid
setscale sample_time
let slave_samples = interpolate({$tranplot}.slave_swing)
let master_samples = interpolate({$tranplot}.master_swing)
let slave_error = abs(slave_samples / {$tranplot}.target - 1)
let master_error = abs(master_samples / {$tranplot}.target - 1)
let outside = (slave_error ge 0.05) + (master_error ge 0.05)
let count = length(outside)
let last_outside = vecmax((outside gt 0) * (vector(count) + 1))
if last_outside < count - 1
  let entry = sample_time[last_outside]
else
  let entry = {$tranplot}.fast_edge
end
let settle_us = (entry - {$tranplot}.slow_edge) * 1e6
let slave_read_pct = 100 * (slave_samples[count - 2] / {$tranplot}.target - 1)
let slave_hold_pct = 100 * (slave_samples[count - 1] / {$tranplot}.target - 1)
let master_read_pct = 100 * (master_samples[count - 1] / {$tranplot}.target - 1)
let master_hold_pct = 100 * (master_samples[count - 2] / {$tranplot}.target - 1)
setplot $tranplot

* 125 to 500 Mchip/s
meas tran fast_last_rise when v(ck)=v(ckb) rise=last from=$&fast_edge to=$&stop
let period = 2n
let last_sample = fast_last_rise - 0.1 * period
let sample_count = floor((last_sample - fast_edge) / (period / 2)) + 1
let grid = last_sample - (sample_count - 1 - vector(sample_count)) * period / 2
setplot new
set fastplot = $curplot
let sample_time = {$tranplot}.grid
setscale sample_time
let slave_samples = interpolate({$tranplot}.slave_swing)
let master_samples = interpolate({$tranplot}.master_swing)
let slave_error = abs(slave_samples / {$tranplot}.target - 1)
let master_error = abs(master_samples / {$tranplot}.target - 1)
let outside = (slave_error ge 0.05) + (master_error ge 0.05)
let count = length(outside)
let last_outside = vecmax((outside gt 0) * (vector(count) + 1))
if last_outside < count - 1
  let entry = sample_time[last_outside]
else
  let entry = {$tranplot}.stop
end
let settle_us = (entry - {$tranplot}.fast_edge) * 1e6
let slave_read_pct = 100 * (slave_samples[count - 2] / {$tranplot}.target - 1)
let slave_hold_pct = 100 * (slave_samples[count - 1] / {$tranplot}.target - 1)
let master_read_pct = 100 * (master_samples[count - 1] / {$tranplot}.target - 1)
let master_hold_pct = 100 * (master_samples[count - 2] / {$tranplot}.target - 1)
setplot $tranplot

* figures
let to_125_settle_us = {$slowplot}.settle_us
let to_500_settle_us = {$fastplot}.settle_us
let rate_settle_us = to_125_settle_us
if to_500_settle_us > to_125_settle_us
  let rate_settle_us = to_500_settle_us
end
let slave_read_125_pct = {$slowplot}.slave_read_pct
let slave_hold_125_pct = {$slowplot}.slave_hold_pct
let master_read_125_pct = {$slowplot}.master_read_pct
let master_hold_125_pct = {$slowplot}.master_hold_pct
let slave_read_500_pct = {$fastplot}.slave_read_pct
let slave_hold_500_pct = {$fastplot}.slave_hold_pct
let master_read_500_pct = {$fastplot}.master_read_pct
let master_hold_500_pct = {$fastplot}.master_hold_pct
print to_125_settle_us
print to_500_settle_us
print rate_settle_us
print slave_read_125_pct
print slave_hold_125_pct
print master_read_125_pct
print master_hold_125_pct
print slave_read_500_pct
print slave_hold_500_pct
print master_read_500_pct
print master_hold_500_pct
.endc
.end
