MAIZE carrier phase between code states

.param chip_rate=500
.param rate_scale={chip_rate < 300 ? 0.25 : 1}
.param tedge=50p
.param tplus=14n
.param tminus=22n
.param tstop=30n
.csparam tstop={tstop}

* supply and reference
vdd vdd 0 {vdd}
vsense_bias vdd vdd_bias 0
vsense_buf vdd vdd_buf 0
vsense_mod vdd vdd_mod 0
iiref vdd iref 50u
riref vdd iref 10meg

* bias and clock, as in the IP
vckp ckp_source 0 sin({vdd-0.3} 0.15 {chip_rate*1meg} 0)
vckn ckn_source 0 sin({vdd-0.3} -0.15 {chip_rate*1meg} 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xbias vdd_bias 0 iref rate vckh vbn vbm vbl rsw rswb vbn maize_bias
xclk vdd_bias 0 ckp ckn ck ckb vbn rsw rswb vckh maize_clkin

* the rest of the IP on VBN, CK, CKB, RSW and RSWB, lumped
* From the netlists: the register's 20 latches give 200 tail fingers under one clock device of W=10
* on each of CK and CKB a latch, with the devices' drains on VDD in place of the read and hold pairs,
* so the tails sit at a latch tail's level and clkin drives every clock gate. Each latch also has an
* R_skew switch on RSW and two load switches on RSWB.
xtails held_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=200 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcks vdd ck held_tail 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xckbs vdd ckb held_tail 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsws held_tail rsw held_tail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* rstin's five latches at a fifth of the tail: two fingers, W=2 clock devices and rate switch
xrtails reset_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrcks vdd ck reset_tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrckbs vdd ckb reset_tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrsws reset_tail rsw reset_tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Stage 3's reset pair, rstin's OR set pair, the XOR and rstin's input pair add 30 fingers (15, 3,
* 10 and 2), under pairs whose on side sits at the CML high level, VDD (W = 8 + 1.6 + 10 + 1). The
* XOR adds two load switches of W=20 on RSWB, and rstin's latches and input pair twelve of W=4.
xgatetails gate_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=30 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgates vdd vdd gate_tail 0 sky130_fd_pr__nfet_01v8_lvt w=20.6 l=0.15 ad=5.97 as=5.97 pd=41.78 ps=41.78
xrswbs vdd rswb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 m=42 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrrswbs vdd rswb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads, as in maize_top; the clock nets add the register's 150 fF spine
cwire_vbn vbn 0 80f
cwire_rsw rsw 0 80f
cwire_rswb rswb 0 80f
cwire_vckh vckh 0 20f
cwire_ck ck 0 210f
cwire_ckb ckb 0 210f

* rate select
vrate rate_source 0 {chip_rate < 300 ? 0 : vdd}
rrate rate_source rate 1k

* Q10 at latch level through the latch load
* Code is -1 while the bias settles, +1 from tplus and -1 again from tminus.
vqp qp_source 0 pwl(0 {0.8*vdd} {tplus} {0.8*vdd} {tplus+tedge} {vdd} {tminus} {vdd} {tminus+tedge} {0.8*vdd})
vqn qn_source 0 pwl(0 {vdd} {tplus} {vdd} {tplus+tedge} {0.8*vdd} {tminus} {0.8*vdd} {tminus+tedge} {vdd})
rqp qp_source qp {1440/rate_scale}
rqn qn_source qn {1440/rate_scale}

* carrier, 200 mV a side from 50 ohm
vlop lop_source 0 sin(0 0.2 2.45g)
vlon lon_source 0 sin(0 -0.2 2.45g)
rlop lop_source lop 50
rlon lon_source lon 50

* buffer and modulator
xbuf vdd_buf 0 qp qn pnp pnn vbn rswb maize_buf
xmod vdd_mod 0 pnp pnn lop lon rfp rfn vbm vbl maize_mod

* estimated wire loads
cwire_qp qp 0 20f
cwire_qn qn 0 20f
cwire_pnp pnp 0 30f
cwire_pnn pnn 0 30f

* RF load
rrf rfp rfn 100
cpad_p rfp 0 200f
cpad_n rfn 0 200f

.control
save v(pnp) v(pnn) v(rfp) v(rfn) v(lop) v(lon) v(xmod.tail) v(xmod.gp) i(vsense_bias) i(vsense_buf) i(vsense_mod)
tran 1p $&tstop 0 2p
print tstop > phase.stop

* waveforms
let pnp = v(pnp)
let pnn = v(pnn)
let rfp = v(rfp)
let rfn = v(rfn)
let lop = v(lop)
let lon = v(lon)
set wr_singlescale
set wr_vecnames
wrdata phase.dat pnp pnn rfp rfn lop lon

* operating point, code +1
let rf_cm = (v(rfp) + v(rfn)) / 2
let bias_current = 1e6 * i(vsense_bias)
let buf_current = 1e3 * i(vsense_buf)
let mod_current = 1e3 * i(vsense_mod)
meas tran tail_vds avg v(xmod.tail) from=16n to=21.5n
meas tran lower_gate_v avg v(xmod.gp) from=16n to=21.5n
meas tran rf_cm_v avg rf_cm from=16n to=21.5n
meas tran bias_ua avg bias_current from=16n to=21.5n
meas tran buf_ma avg buf_current from=16n to=21.5n
meas tran mod_ma avg mod_current from=16n to=21.5n

* buffer swing
let code = v(pnp) - v(pnn)
meas tran code_plus_v avg code from=16n to=21.5n
meas tran code_minus_v avg code from=24n to=29.5n
let buf_swing_mvppd = 1000 * (code_plus_v - code_minus_v)
print buf_swing_mvppd
.endc
.end
