* MAIZE chip bench: whole circuit, carrier on, RST held ten periods, then the code
.include spice/maize_lfsr.spice
.include spice/maize_top.spice

* parameters
.param rate={chip_rate}
.param nchips={chips}
.param per={1u/rate}
.param fc=2.45g
* clkin's delay, so the release falls half a period ahead of an internal CK rising edge
.param dclk={50p*1000/rate}
.param trel={14.5*per+dclk}
.param trise={trel-10*per}
.param tstop={trel+(nchips+4)*per}
.param tedge=100p

* supply and reference
Vdd VDD 0 {vdd}
Iref VDD IREF 50u
Rref VDD IREF 1meg

* clock: sine, 600 mVppd, common mode VDD-0.3 V, 50 ohm a side
Vckp ckps 0 sin({vdd-0.3} 0.15 {rate*1meg} 0)
Vckn ckns 0 sin({vdd-0.3} -0.15 {rate*1meg} 0)
Rckp ckps CKP 50
Rckn ckns CKN 50

* reset for exactly ten periods, and the rate pin, from CMOS drivers
Vrst rsts 0 pwl(0 0 {trise-tedge/2} 0 {trise+tedge/2} {vdd} {trel-tedge/2} {vdd} {trel+tedge/2} 0)
Rrst rsts RST 200
Vrate rates 0 {(rate > 250) ? vdd : 0}
Rrate rates RATE 1k

* carrier: 2.45 GHz, 200 mV a side from 50 ohm
Vlop lops 0 sin(0 0.2 {fc} 0)
Vlon lons 0 sin(0 -0.2 {fc} 0)
Rlop lops LOP 50
Rlon lons LON 50

* load: 100 ohm differential, 200 fF a pad
Rload RFP RFN 100
Cpadp RFP 0 200f
Cpadn RFN 0 200f

XDUT VDD 0 IREF CKP CKN RST RATE LOP LON RFP RFN maize_top

* latch states for the operating point
* The clock starts at its crossing, where every latch half reads; without these the ring through
* the XOR has no operating point that ngspice finds, and its transient fallback can run for hours.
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

.save v(ckps) v(ckns) v(RST) v(xdut.CK) v(xdut.CKB) v(xdut.RSP) v(xdut.RSN) v(xdut.PNP) v(xdut.PNN)
+ v(RFP) v(RFN) v(LOP) v(LON) i(Vdd) v(VDD)
+ v(xdut.xbias.replica_tail) v(xdut.xbias.ota_out) v(xdut.xbias.ota_source) v(xdut.xmod.tail)
+ v(xdut.VBN) v(xdut.VCKH)
+ v(xdut.xlfsr.m1p) v(xdut.xlfsr.m1n) v(xdut.xlfsr.q1p) v(xdut.xlfsr.q1n) v(xdut.xlfsr.m3p) v(xdut.xlfsr.m3n)
+ v(xdut.xlfsr.m5p) v(xdut.xlfsr.m5n) v(xdut.xlfsr.q5p) v(xdut.xlfsr.q5n) v(xdut.QP) v(xdut.QN)
+ v(xdut.xlfsr.xm1_tail) v(xdut.xlfsr.xs1_tail) v(xdut.xlfsr.xm2_tail) v(xdut.xlfsr.xs2_tail)
+ v(xdut.xlfsr.xm3_xl_tail) v(xdut.xlfsr.xs3_tail) v(xdut.xlfsr.xm4_tail) v(xdut.xlfsr.xs4_tail)
+ v(xdut.xlfsr.xm5_tail) v(xdut.xlfsr.xs5_tail) v(xdut.xlfsr.xm6_tail) v(xdut.xlfsr.xs6_tail)
+ v(xdut.xlfsr.xm7_tail) v(xdut.xlfsr.xs7_tail) v(xdut.xlfsr.xm8_tail) v(xdut.xlfsr.xs8_tail)
+ v(xdut.xlfsr.xm9_tail) v(xdut.xlfsr.xs9_tail) v(xdut.xlfsr.xm10_tail) v(xdut.xlfsr.xs10_tail)
+ v(xdut.xlfsr.xx_tail) v(xdut.xlfsr.xm3_rs)

.option klu
.csparam tstop={tstop}
.csparam trel={trel}
.tran 40p {tstop}
.control
run
print tstop > chip.stop
* operating points over the coded part of the run
* Nets inside the drawn register go by their extracted names (xs5_tail for xs5.tail). A .meas
* line outside the control block would make ngspice -b run the transient twice.
meas tran op_latch_tail_min_v min v(xdut.xlfsr.xs5_tail) from=$&trel to=$&tstop
meas tran op_latch_tail_max_v max v(xdut.xlfsr.xs5_tail) from=$&trel to=$&tstop
meas tran op_xor_tail_min_v min v(xdut.xlfsr.xx_tail) from=$&trel to=$&tstop
meas tran op_replica_tail_v avg v(xdut.xbias.replica_tail) from=$&trel to=$&tstop
meas tran op_ck_high_v max v(xdut.CK) from=$&trel to=$&tstop
meas tran op_ck_low_v min v(xdut.CK) from=$&trel to=$&tstop
meas tran op_ota_out_v avg v(xdut.xbias.ota_out) from=$&trel to=$&tstop
meas tran op_ota_source_v avg v(xdut.xbias.ota_source) from=$&trel to=$&tstop
meas tran op_mod_tail_min_v min v(xdut.xmod.tail) from=$&trel to=$&tstop
meas tran op_vbn_v avg v(xdut.VBN) from=$&trel to=$&tstop
meas tran op_vckh_v avg v(xdut.VCKH) from=$&trel to=$&tstop

set wr_singlescale
set wr_vecnames
let bclk = v(ckps) - v(ckns)
let rst = v(RST)
let ck = v(xdut.CK)
let ckb = v(xdut.CKB)
let rsp = v(xdut.RSP)
let rsn = v(xdut.RSN)
let pnp = v(xdut.PNP)
let pnn = v(xdut.PNN)
let rfp = v(RFP)
let rfn = v(RFN)
let lop = v(LOP)
let lon = v(LON)
let idd = -i(Vdd)
let vdd = v(VDD)
wrdata chip.dat bclk rst ck ckb rsp rsn pnp pnn rfp rfn lop lon idd vdd

* latch record: watched latches' swings and every register tail
* Stage 1 takes the XOR, stage 3's master has the reset pair, stage 5 sits mid-row and stage 10's
* slave drives the buffer. Nets inside the drawn register go by their extracted names.
let m1 = v(xdut.xlfsr.m1p) - v(xdut.xlfsr.m1n)
let s1 = v(xdut.xlfsr.q1p) - v(xdut.xlfsr.q1n)
let m3 = v(xdut.xlfsr.m3p) - v(xdut.xlfsr.m3n)
let m5 = v(xdut.xlfsr.m5p) - v(xdut.xlfsr.m5n)
let s5 = v(xdut.xlfsr.q5p) - v(xdut.xlfsr.q5n)
let s10 = v(xdut.QP) - v(xdut.QN)
let tail_m1 = v(xdut.xlfsr.xm1_tail)
let tail_s1 = v(xdut.xlfsr.xs1_tail)
let tail_m2 = v(xdut.xlfsr.xm2_tail)
let tail_s2 = v(xdut.xlfsr.xs2_tail)
let tail_m3 = v(xdut.xlfsr.xm3_xl_tail)
let tail_s3 = v(xdut.xlfsr.xs3_tail)
let tail_m4 = v(xdut.xlfsr.xm4_tail)
let tail_s4 = v(xdut.xlfsr.xs4_tail)
let tail_m5 = v(xdut.xlfsr.xm5_tail)
let tail_s5 = v(xdut.xlfsr.xs5_tail)
let tail_m6 = v(xdut.xlfsr.xm6_tail)
let tail_s6 = v(xdut.xlfsr.xs6_tail)
let tail_m7 = v(xdut.xlfsr.xm7_tail)
let tail_s7 = v(xdut.xlfsr.xs7_tail)
let tail_m8 = v(xdut.xlfsr.xm8_tail)
let tail_s8 = v(xdut.xlfsr.xs8_tail)
let tail_m9 = v(xdut.xlfsr.xm9_tail)
let tail_s9 = v(xdut.xlfsr.xs9_tail)
let tail_m10 = v(xdut.xlfsr.xm10_tail)
let tail_s10 = v(xdut.xlfsr.xs10_tail)
let tail_x = v(xdut.xlfsr.xx_tail)
let tail_r3 = v(xdut.xlfsr.xm3_rs)
print tstop > latches.stop
wrdata latches.dat ck ckb rst vdd m1 s1 m3 m5 s5 s10 tail_m1 tail_s1 tail_m2 tail_s2 tail_m3 tail_s3 tail_m4 tail_s4 tail_m5 tail_s5 tail_m6 tail_s6 tail_m7 tail_s7 tail_m8 tail_s8 tail_m9 tail_s9 tail_m10 tail_s10 tail_x tail_r3
.endc
.end
