MAIZE carrier bench: modulator output as the code steps from +1 to -1, +1 and -1

.param chip_rate=500
.param rate_scale={chip_rate < 300 ? 0.25 : 1}
.param chip={1u/chip_rate}
.param tedge=50p
.param carrier_period={1/2.45g}

* time plan
* The first +1 state lets the carrier's start settle and is not read. Each later state lasts most
* of a chip plus five carrier periods and is read over those five periods, so every reading sits
* equally far after a change and the few-ns recovery of the modulator after each change is common
* to both states. The two -1 readings lie evenly either side of the +1 one, so a linear drift of
* the bias drops out of their mean. Times are rounded up to 10 ps because tran takes its stop time
* to six digits, and the run ends 0.4 ns after the last state to allow for the buffer's delay.
.param window={5*carrier_period}
.param state={ceil((0.9*chip + window + 0.6n)*1e11)*1e-11}
.param tminus=3n
.param tplus={tminus + state}
.param tminus2={tplus + state}
.param tstop={tminus2 + state + 0.4n}
.csparam tstop={tstop}

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref 50u
riref vdd iref 10meg

* bias and clock
vckp ckp_source 0 sin({vdd-0.3} 0.15 {chip_rate*1meg} 0)
vckn ckn_source 0 sin({vdd-0.3} -0.15 {chip_rate*1meg} 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xbias vdd 0 iref rate vckh vbn vbm vbl rsw rswb vbn maize_bias
xclk vdd 0 ckp ckn ck ckb vbn rsw rswb vckh maize_clkin

* register and reset input, lumped on VBN, CK, CKB, RSW and RSWB
* The register's 20 latches of ten tail fingers and rstin's five of two, each with one clock device
* on each of CK and CKB, drains on VDD, and their R_skew and load switches; then the reset pairs,
* the XOR and rstin's input pair.
xtails held_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=200 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcks vdd ck held_tail 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xckbs vdd ckb held_tail 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsws held_tail rsw held_tail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* rstin's five latches at a fifth of the tail: two fingers, W=2 clock devices and rate switch
xrtails reset_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrcks vdd ck reset_tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrckbs vdd ckb reset_tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrsws reset_tail rsw reset_tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatetails gate_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=30 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgates vdd vdd gate_tail 0 sky130_fd_pr__nfet_01v8_lvt w=20.6 l=0.15 ad=5.97 as=5.97 pd=41.78 ps=41.78
xrswbs vdd rswb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 m=42 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrrswbs vdd rswb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads, the clock nets with the register's spine
cwire_vbn vbn 0 80f
cwire_rsw rsw 0 80f
cwire_rswb rswb 0 80f
cwire_vckh vckh 0 20f
cwire_ck ck 0 210f
cwire_ckb ckb 0 210f

* rate select
vrate rate_source 0 {chip_rate < 300 ? 0 : vdd}
rrate rate_source rate 1k

* Q10 at latch level through the latch load, +1 from the operating point
vqp qp_source 0 pwl(0 {vdd} {tminus} {vdd} {tminus+tedge} {0.8*vdd} {tplus} {0.8*vdd}
+ {tplus+tedge} {vdd} {tminus2} {vdd} {tminus2+tedge} {0.8*vdd})
vqn qn_source 0 pwl(0 {0.8*vdd} {tminus} {0.8*vdd} {tminus+tedge} {vdd} {tplus} {vdd}
+ {tplus+tedge} {0.8*vdd} {tminus2} {0.8*vdd} {tminus2+tedge} {vdd})
rqp qp_source qp {1440/rate_scale}
rqn qn_source qn {1440/rate_scale}

* carrier, 200 mV a side from 50 ohm
vlop lop_source 0 sin(0 0.2 2.45g)
vlon lon_source 0 sin(0 -0.2 2.45g)
rlop lop_source lop 50
rlon lon_source lon 50

* buffer and modulator
xbuf vdd 0 qp qn pnp pnn vbn rswb maize_buf
xmod vdd 0 pnp pnn lop lon rfp rfn vbm vbl maize_mod

* estimated wire loads
cwire_qp qp 0 20f
cwire_qn qn 0 20f
cwire_pnp pnp 0 30f
cwire_pnn pnn 0 30f

* RF load
rrf rfp rfn 100
cpad_p rfp 0 200f
cpad_n rfn 0 200f

.option klu

.control
set num_threads=1
save v(pnp) v(pnn) v(rfp) v(rfn) v(lop) v(lon)
* 8 ps steps, about 51 a carrier period, give the phasors of 2 ps steps within 0.1% of amplitude
* and 1e-5 of the feedthrough ratio, in under a third of the time.
tran 1p $&tstop 0 8p
print tstop > carrier.stop

let pnp = v(pnp)
let pnn = v(pnn)
let rfp = v(rfp)
let rfn = v(rfn)
let lop = v(lop)
let lon = v(lon)
set wr_singlescale
set wr_vecnames
wrdata carrier.dat pnp pnn rfp rfn lop lon
.endc
.end
