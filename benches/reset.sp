MAIZE reset bench: ten-period RST, both edges a set share of a period after the retiming edge

.include spice/maize_lfsr.spice

.param rate={chip_rate}
.param rate_scale={chip_rate < 300 ? 0.25 : 1}
.param per={1u/rate}
* The calibration run takes a finer step, to place the RST edges within a few ps of the CK edge.
.param tstep={per/100}
.param calibration_step={per/400}
.param tedge=100p
* CK edge at which RST rises, and the RST edges' shift from it in periods
.param rise_edge=2
.param offset=0
* both RST edges moved by this share of a period, so that a sweep carries the release, after the
* CMOS-to-CML pair's delay, through the retiming latch's aperture; RST stays high ten periods
.param release_phase=0
* clkin's delay from the sine's rising crossing to the CK rising edge, set by the first run
.param clock_delay=0
.param trise={(rise_edge+offset+release_phase)*per+clock_delay}
.param trelease={trise+10*per}
.csparam per={per}
.csparam tstep={tstep}
.csparam calibration_step={calibration_step}
.csparam rise_edge={rise_edge}
.csparam offset={offset}
* planned end of the reset run: the release, six periods and a period for clkin's delay
.csparam tstop={(rise_edge+offset+release_phase+17)*per}

* supply
vdd vdd 0 {vdd}

* bias from maize_bias, replica loop closed
iiref vdd iref 50u
riref vdd iref 1meg
vrate rate_source 0 {chip_rate < 300 ? 0 : vdd}
rrate rate_source rate 1k
xbias vdd 0 iref rate vckh vbn vbm vbl rsw rswb vbn maize_bias
cwire_vbn vbn 0 80f
cwire_rsw rsw 0 80f
cwire_rswb rswb 0 80f
cwire_vbm vbm 0 20f
cwire_vbl vbl 0 20f
cwire_vckh vckh 0 20f

* clock, 600 mVppd sine at VDD-0.3 V, 50 ohm a side
vckp ckp_source 0 sin({vdd-0.3} 0.15 {rate*1meg} 0)
vckn ckn_source 0 sin({vdd-0.3} -0.15 {rate*1meg} 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xclk vdd 0 ckp ckn ck ckb vbn rsw rswb vckh maize_clkin
* clock runs outside the LFSR, clkin to the LFSR's feed point and to rstin, as in maize_top
cwire_ckout ck 0 60f
cwire_ckbout ckb 0 60f

* RST, CMOS with 100 ps edges through 200 ohm
vrst rst_source 0 pwl(0 0 {trise-tedge/2} 0 {trise+tedge/2} {vdd} {trelease-tedge/2} {vdd} {trelease+tedge/2} 0)
rrst rst_source rst 200

* reset input, register and the code buffer it drives
xrst vdd 0 rst ck ckb rsp rsn vbn rsw rswb maize_rstin
xl vdd 0 ck ckb rsp rsn qp qn vbn rsw rswb maize_lfsr

xbuf vdd 0 qp qn pnp pnn vbn rswb maize_buf

* estimated loads
* the modulator's upper quad puts two W=80 gates on each of PNP and PNN, about 0.2 pF
cwire_rsp rsp 0 20f
cwire_rsn rsn 0 20f
cwire_pnp pnp 0 20f
cwire_pnn pnn 0 20f
cgate_pnp pnp 0 200f
cgate_pnn pnn 0 200f

* start state Q1..Q10 = 0 1 0 0 1 1 0 1 1 0
* Q1, Q3 and Q10 are 0, so Q3 is still 0 when RSP rises,
* whether the retimer takes RST at its rising edge or one clock later.
.ic v(xl.m1p)={0.8*vdd} v(xl.m1n)={vdd} v(xl.q1p)={0.8*vdd} v(xl.q1n)={vdd}
+ v(xl.m2p)={vdd} v(xl.m2n)={0.8*vdd} v(xl.q2p)={vdd} v(xl.q2n)={0.8*vdd}
+ v(xl.m3p)={0.8*vdd} v(xl.m3n)={vdd} v(xl.q3p)={0.8*vdd} v(xl.q3n)={vdd}
+ v(xl.m4p)={0.8*vdd} v(xl.m4n)={vdd} v(xl.q4p)={0.8*vdd} v(xl.q4n)={vdd}
+ v(xl.m5p)={vdd} v(xl.m5n)={0.8*vdd} v(xl.q5p)={vdd} v(xl.q5n)={0.8*vdd}
+ v(xl.m6p)={vdd} v(xl.m6n)={0.8*vdd} v(xl.q6p)={vdd} v(xl.q6n)={0.8*vdd}
+ v(xl.m7p)={0.8*vdd} v(xl.m7n)={vdd} v(xl.q7p)={0.8*vdd} v(xl.q7n)={vdd}
+ v(xl.m8p)={vdd} v(xl.m8n)={0.8*vdd} v(xl.q8p)={vdd} v(xl.q8n)={0.8*vdd}
+ v(xl.m9p)={vdd} v(xl.m9n)={0.8*vdd} v(xl.q9p)={vdd} v(xl.q9n)={0.8*vdd}
+ v(xl.m10p)={0.8*vdd} v(xl.m10n)={vdd} v(qp)={0.8*vdd} v(qn)={vdd}

* reset input idle
.ic v(xrst.m1p)={0.8*vdd} v(xrst.m1n)={vdd} v(xrst.f1p)={0.8*vdd} v(xrst.f1n)={vdd}
+ v(xrst.m2p)={0.8*vdd} v(xrst.m2n)={vdd} v(xrst.f2p)={0.8*vdd} v(xrst.f2n)={vdd}

.save v(ckp_source) v(ckn_source) v(ck) v(ckb) v(rsp) v(rsn) v(qp) v(qn)
+ v(xl.q1p) v(xl.q1n) v(xl.q2p) v(xl.q2n) v(xl.q3p) v(xl.q3n) v(xl.q4p) v(xl.q4n) v(xl.q5p) v(xl.q5n) v(xl.q6p) v(xl.q6n) v(xl.q7p) v(xl.q7n) v(xl.q8p) v(xl.q8n) v(xl.q9p) v(xl.q9n)

.option klu
.control
* clock delay, from a first run of three periods
let tcal = 3 * per
tran $&calibration_step $&tcal 0 $&calibration_step
let tfrom = 1.5 * per
meas tran calibration_edge when v(ck)=v(ckb) rise=1 from=$&tfrom
let clock_delay_ps = 1e12 * (calibration_edge - 2 * per)
print clock_delay_ps
let delay = calibration_edge - 2 * per
set delay_value = $&delay
alterparam clock_delay = $delay_value
reset

* reset run, six periods past the release
tran $&tstep $&tstop 0 $&tstep
print tstop > reset.stop
let bclk = v(ckp_source) - v(ckn_source)
let ck = v(ck)
let ckb = v(ckb)
let rsp = v(rsp)
let rsn = v(rsn)
let q1 = v(xl.q1p) - v(xl.q1n)
let q2 = v(xl.q2p) - v(xl.q2n)
let q3 = v(xl.q3p) - v(xl.q3n)
let q4 = v(xl.q4p) - v(xl.q4n)
let q5 = v(xl.q5p) - v(xl.q5n)
let q6 = v(xl.q6p) - v(xl.q6n)
let q7 = v(xl.q7p) - v(xl.q7n)
let q8 = v(xl.q8p) - v(xl.q8n)
let q9 = v(xl.q9p) - v(xl.q9n)
let q10 = v(qp) - v(qn)
set wr_singlescale
set wr_vecnames
wrdata reset.dat bclk ck ckb rsp rsn q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
.endc
.end
