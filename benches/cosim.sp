* MAIZE co-simulation bench: maize_ctrl in Icarus sequences the whole circuit from 500 to 125 Mchip/s
.include spice/maize_lfsr.spice
.include spice/maize_top.spice

* control sequence
* rst_n rises after the third control edge, and the controller acts from the third edge after
* that (edge 5, counting from 0). RST falls once the start-up wait, the run of stable clock and
* the hold are over.
* The control clock's phase puts both releases of RST well between chip clock edges (0.42 and
* 0.34 of a chip period after them), so the code's latency is defined, and keeps the controller's
* output edges clear of the register's switching at 125 Mchip/s (0.3 to 1.3 ns after each chip
* clock edge at tt). A release inside the retiming aperture is left to the reset bench.
.param control_period=20n
.param first_edge=1.8n
.param startup=256
.param stable_run=8
.param hold=16
.param rstn_rise={first_edge+2.5*control_period}
.param release_500={first_edge+(5+startup+stable_run+hold-1)*control_period}
.param request_edge={release_500+10*control_period}
.param release_125={request_edge+(startup+stable_run+hold)*control_period}
.param tstop={release_125+80*8n}
.param tedge=100p

* supply and reference
Vdd VDD 0 {vdd}
Iref VDD IREF 50u
Rref VDD IREF 1meg

* control clock, 50 MHz with 100 ps edges
* The clock comes from a smooth source that sets no breakpoints. A pulse source here stopped two
* runs with a time step too small, both at the start of its 384th falling edge (7.67 us).
Bclock clock 0 V={vdd/2}*(1+tanh(70*sin(2*pi*(time-{first_edge})/{control_period})))

* power-up reset and the request for 125 Mchip/s, one control cycle wide
Vrstn rstn 0 pwl(0 0 {rstn_rise-tedge/2} 0 {rstn_rise+tedge/2} {vdd})
Vrequest request 0 pwl(0 0 {request_edge-control_period/2-tedge/2} 0 {request_edge-control_period/2+tedge/2} {vdd}
+ {request_edge+control_period/2-tedge/2} {vdd} {request_edge+control_period/2+tedge/2} 0)
Vrequest_rate request_rate 0 0

* maize_ctrl and the clock source's model
* Outputs move 1 ns after the control edge, about a standard-cell block's clock-to-output and pad delay.
.model cmos_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Ainputs [clock rstn request request_rate] [clock_d rstn_d request_d request_rate_d] cmos_in
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/maize_ctrl_cosim.vvp"]
+ delay=1n
Acontrol [clock_d rstn_d request_d request_rate_d] [rst_d rate_d ready_d stable_d select_d] controller
.model cmos_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=300p t_fall=300p)
Aoutputs [rst_d rate_d ready_d stable_d select_d] [rsts rates ready stable select] cmos_out

* RST and RATE through the pins' source resistance
Rrst rsts RST 200
Rrate rates RATE 1k

* chip clock: 600 mVppd at VDD-0.3 V, 50 ohm a side
* select fades between the two sines over the bridge's edge, centred on a rising crossing that
* both share, so the phase runs on without a step.
Bckp ckps 0 V={vdd-0.3}+0.15*(v(select)/{vdd}*sin(2*pi*500meg*time)+(1-v(select)/{vdd})*sin(2*pi*125meg*time))
Bckn ckns 0 V={vdd-0.3}-0.15*(v(select)/{vdd}*sin(2*pi*500meg*time)+(1-v(select)/{vdd})*sin(2*pi*125meg*time))
Rckp ckps CKP 50
Rckn ckns CKN 50

* carrier off
* The carrier would set the time step over 12 us of run, and the code is judged at PNP-PNN.
Vlop lops 0 0
Vlon lons 0 0
Rlop lops LOP 50
Rlon lons LON 50

* load: 100 ohm differential, 200 fF a pad
Rload RFP RFN 100
Cpadp RFP 0 200f
Cpadn RFN 0 200f

XDUT VDD 0 IREF CKP CKN RST RATE LOP LON RFP RFN maize_top

* latch states for the operating point
.ic v(xdut.xlfsr.m1p)={vdd} v(xdut.xlfsr.m1n)={0.8*vdd} v(xdut.xlfsr.m2p)={vdd} v(xdut.xlfsr.m2n)={0.8*vdd}
+ v(xdut.xlfsr.m3p)={vdd} v(xdut.xlfsr.m3n)={0.8*vdd} v(xdut.xlfsr.m4p)={vdd} v(xdut.xlfsr.m4n)={0.8*vdd}
+ v(xdut.xlfsr.m5p)={vdd} v(xdut.xlfsr.m5n)={0.8*vdd} v(xdut.xlfsr.m6p)={vdd} v(xdut.xlfsr.m6n)={0.8*vdd}
+ v(xdut.xlfsr.m7p)={vdd} v(xdut.xlfsr.m7n)={0.8*vdd} v(xdut.xlfsr.m8p)={vdd} v(xdut.xlfsr.m8n)={0.8*vdd}
+ v(xdut.xlfsr.m9p)={vdd} v(xdut.xlfsr.m9n)={0.8*vdd} v(xdut.xlfsr.m10p)={vdd} v(xdut.xlfsr.m10n)={0.8*vdd}
+ v(xdut.xlfsr.q1p)={vdd} v(xdut.xlfsr.q1n)={0.8*vdd} v(xdut.xlfsr.q2p)={vdd} v(xdut.xlfsr.q2n)={0.8*vdd}
+ v(xdut.xlfsr.q3p)={vdd} v(xdut.xlfsr.q3n)={0.8*vdd} v(xdut.xlfsr.q4p)={vdd} v(xdut.xlfsr.q4n)={0.8*vdd}
+ v(xdut.xlfsr.q5p)={vdd} v(xdut.xlfsr.q5n)={0.8*vdd} v(xdut.xlfsr.q6p)={vdd} v(xdut.xlfsr.q6n)={0.8*vdd}
+ v(xdut.xlfsr.q7p)={vdd} v(xdut.xlfsr.q7n)={0.8*vdd} v(xdut.xlfsr.q8p)={vdd} v(xdut.xlfsr.q8n)={0.8*vdd}
+ v(xdut.xlfsr.q9p)={vdd} v(xdut.xlfsr.q9n)={0.8*vdd} v(xdut.qp)={vdd} v(xdut.qn)={0.8*vdd}
+ v(xdut.xrst.m1p)={0.8*vdd} v(xdut.xrst.m1n)={vdd} v(xdut.xrst.f1p)={0.8*vdd} v(xdut.xrst.f1n)={vdd}
+ v(xdut.xrst.m2p)={0.8*vdd} v(xdut.xrst.m2n)={vdd} v(xdut.xrst.f2p)={0.8*vdd} v(xdut.xrst.f2n)={vdd}
+ v(xdut.rsp)={0.8*vdd} v(xdut.rsn)={vdd}

.save v(clock) v(rstn) v(ckps) v(ckns) v(RST) v(RATE) v(ready) v(stable) v(VDD)
+ v(xdut.CK) v(xdut.CKB) v(xdut.RSP) v(xdut.RSN) v(xdut.PNP) v(xdut.PNN)

.option klu
.csparam tstop={tstop}
.tran 40p {tstop}
.control
set num_threads=1
run
print tstop > cosim.stop
set wr_singlescale
set wr_vecnames
let clk = v(clock)
let rst_n = v(rstn)
let bclk = v(ckps) - v(ckns)
let rst = v(RST)
let rate = v(RATE)
let ready = v(ready)
let clock_stable = v(stable)
let ck = v(xdut.CK)
let ckb = v(xdut.CKB)
let rsp = v(xdut.RSP)
let rsn = v(xdut.RSN)
let pnp = v(xdut.PNP)
let pnn = v(xdut.PNN)
let vdd = v(VDD)
wrdata cosim.dat clk rst_n bclk rst rate ready clock_stable ck ckb rsp rsn pnp pnn vdd
.endc
.end
