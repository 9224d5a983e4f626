MAIZE reset bench: ten-period RST at a set phase of the retiming edge, or at the retimer's flip point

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
* 1 aims the release at the retiming latch's flip point, found by bisection, and runs the register
* once from each side of it
.param flip_point=0
* the bisection's own shift of both edges, set by the control block
.param search_phase=0
* clkin's delay from the sine's rising crossing to the CK rising edge, set by the first run
.param clock_delay=0
.param trise={(rise_edge+offset+release_phase+search_phase)*per+clock_delay}
.param trelease={trise+10*per}
.csparam per={per}
.csparam tstep={tstep}
.csparam calibration_step={calibration_step}
.csparam rise_edge={rise_edge}
.csparam offset={offset}
.csparam release_phase={release_phase}
.csparam flip_point={flip_point}
* Bisection steps, so that the last bracket is 2 ps wide at either rate
.csparam searches={rate < 300 ? 12 : 10}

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
vsupply_rstin vdd vdd_rstin 0
xrst vdd_rstin 0 rst ck ckb rsp rsn vbn rsw rswb maize_rstin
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

.save v(ckp_source) v(ckn_source) v(ck) v(ckb) v(rsp) v(rsn) v(qp) v(qn) i(vsupply_rstin)
+ v(xrst.f1p) v(xrst.f1n)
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

* Vectors made by let live in the plot of the last run, so values kept across runs are held in
* variables.
set names = ( reset )
set phases = ( 0 )
if flip_point > 0.5
  * The release is moved from half a period before the CK edge to half a period after it, on a
  * grid of 2^searches steps. A run ends 0.75 periods after that edge, where the retimer's slave
  * (f1) shows whether the edge took the release.
  let grid = 2 ^ searches
  set grid_value = $&grid
  set early_index = 0
  set late_index = $grid_value
  let edge = (rise_edge + offset + 10) * per + $delay_value
  let stop = edge + 0.8 * per
  set edge_value = $&edge
  set stop_value = $&stop
  repeat $&searches
    let middle = floor(($early_index + $late_index) / 2)
    set middle_index = $&middle
    let phase = $middle_index / $grid_value - 0.5 - release_phase
    set phase_value = $&phase
    alterparam search_phase = $phase_value
    reset
    tran $&tstep $stop_value 0 $&tstep
    let sample = $edge_value + 0.75 * per
    meas tran retimed_p find v(xrst.f1p) at=$&sample
    meas tran retimed_n find v(xrst.f1n) at=$&sample
    if retimed_p < retimed_n
      set early_index = $middle_index
    else
      set late_index = $middle_index
    end
  end
  let early = $early_index / $grid_value - 0.5 - release_phase
  let late = $late_index / $grid_value - 0.5 - release_phase
  let flip_window_ps = 1e12 * (late - early) * per
  print flip_window_ps
  set early_value = $&early
  set late_value = $&late
  set names = ( reset_early reset_late )
  set phases = ( $early_value $late_value )
end

* reset runs, each to the eleventh free edge after the last reset edge
foreach name $names
  set phase_value = $phases[1]
  shift phases
  alterparam search_phase = $phase_value
  reset
  let release = (rise_edge + offset + 10 + release_phase + $phase_value) * per + $delay_value
  let tstop = release + 14 * per
  set release_value = $&release
  set stop_value = $&tstop
  tran $&tstep $stop_value 0 $&tstep
  let tstop = $stop_value
  print tstop > {$name}.stop
  let free = $release_value + 2 * per
  meas tran rstin_current avg i(vsupply_rstin) from=$&free to=$&tstop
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
  wrdata {$name}.dat bclk ck ckb rsp rsn q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
end

* rstin's own supply, over the last run's free-running part
let rstin_current_ua = 1e6 * rstin_current
print rstin_current_ua

* flip point, as the release's time less that of the CK edge that it just reaches
if flip_point > 0.5
  let from = $edge_value - 0.5 * per
  meas tran flip_edge when v(ck)=v(ckb) rise=1 from=$&from
  let flip_point_ps = 1e12 * ($edge_value + (($early_value + $late_value) / 2 + release_phase) * per - flip_edge)
  print flip_point_ps
end
.endc
.end
