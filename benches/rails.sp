* MAIZE chip bench with rail resistance: the register's latches on the hand-computed VSS and VDD ladders
.include spice/maize_xor.spice

* the register of maize_lfsr with each latch on its own rail taps
.subckt lfsr_on_rails VDD VSS CK CKB RSP RSN QP QN VBN RSW RSWB
rbridge_vss_a VSS vss_a_junction 0.157
rstrap_vss_m3r vss_a_junction vss_m3r 0.053
rstrap_vss_m3 vss_m3r vss_m3 0.070
rstrap_vss_s2 vss_m3 vss_s2 0.080
rstrap_vss_m2 vss_s2 vss_m2 0.080
rstrap_vss_s1 vss_m2 vss_s1 0.080
rstrap_vss_m1 vss_s1 vss_m1 0.070
rstrap_vss_s3 vss_a_junction vss_s3 0.083
rstrap_vss_m4 vss_s3 vss_m4 0.080
rstrap_vss_s4 vss_m4 vss_s4 0.080
rstrap_vss_m5 vss_s4 vss_m5 0.080
rstrap_vss_s5 vss_m5 vss_s5 0.080
rbridge_vss_b VSS vss_b_junction 0.157
rstrap_vss_s8 vss_b_junction vss_s8 0.053
rstrap_vss_m9 vss_s8 vss_m9 0.080
rstrap_vss_s9 vss_m9 vss_s9 0.080
rstrap_vss_m10 vss_s9 vss_m10 0.080
rstrap_vss_s10 vss_m10 vss_s10 0.080
rstrap_vss_x vss_s10 vss_x 0.080
rstrap_vss_m8 vss_b_junction vss_m8 0.073
rstrap_vss_s7 vss_m8 vss_s7 0.080
rstrap_vss_m7 vss_s7 vss_m7 0.080
rstrap_vss_s6 vss_m7 vss_s6 0.080
rstrap_vss_m6 vss_s6 vss_m6 0.080
rbridge_vdd_a VDD vdd_a_junction 0.469
rstrap_vdd_m3r vdd_a_junction vdd_m3r 0.121
rstrap_vdd_m3 vdd_m3r vdd_m3 0.140
rstrap_vdd_s2 vdd_m3 vdd_s2 0.140
rstrap_vdd_m2 vdd_s2 vdd_m2 0.140
rstrap_vdd_s1 vdd_m2 vdd_s1 0.140
rstrap_vdd_m1 vdd_s1 vdd_m1 0.130
rstrap_vdd_s3 vdd_a_junction vdd_s3 0.101
rstrap_vdd_m4 vdd_s3 vdd_m4 0.140
rstrap_vdd_s4 vdd_m4 vdd_s4 0.140
rstrap_vdd_m5 vdd_s4 vdd_m5 0.140
rstrap_vdd_s5 vdd_m5 vdd_s5 0.140
rbridge_vdd_b VDD vdd_b_junction 0.469
rstrap_vdd_s8 vdd_b_junction vdd_s8 0.121
rstrap_vdd_m9 vdd_s8 vdd_m9 0.140
rstrap_vdd_s9 vdd_m9 vdd_s9 0.140
rstrap_vdd_m10 vdd_s9 vdd_m10 0.140
rstrap_vdd_s10 vdd_m10 vdd_s10 0.140
rstrap_vdd_x vdd_s10 vdd_x 0.130
rstrap_vdd_m8 vdd_b_junction vdd_m8 0.101
rstrap_vdd_s7 vdd_m8 vdd_s7 0.140
rstrap_vdd_m7 vdd_s7 vdd_m7 0.140
rstrap_vdd_s6 vdd_m7 vdd_s6 0.140
rstrap_vdd_m6 vdd_s6 vdd_m6 0.140
rcell_vss_m1 vss_m1 cell_vss_m1 0.7
rcell_vdd_m1 vdd_m1 cell_vdd_m1 0.7
rcell_vss_s1 vss_s1 cell_vss_s1 0.7
rcell_vdd_s1 vdd_s1 cell_vdd_s1 0.7
rcell_vss_m2 vss_m2 cell_vss_m2 0.7
rcell_vdd_m2 vdd_m2 cell_vdd_m2 0.7
rcell_vss_s2 vss_s2 cell_vss_s2 0.7
rcell_vdd_s2 vdd_s2 cell_vdd_s2 0.7
rcell_vss_m3 vss_m3 cell_vss_m3 0.7
rcell_vdd_m3 vdd_m3 cell_vdd_m3 0.7
rcell_vss_s3 vss_s3 cell_vss_s3 0.7
rcell_vdd_s3 vdd_s3 cell_vdd_s3 0.7
rcell_vss_m4 vss_m4 cell_vss_m4 0.7
rcell_vdd_m4 vdd_m4 cell_vdd_m4 0.7
rcell_vss_s4 vss_s4 cell_vss_s4 0.7
rcell_vdd_s4 vdd_s4 cell_vdd_s4 0.7
rcell_vss_m5 vss_m5 cell_vss_m5 0.7
rcell_vdd_m5 vdd_m5 cell_vdd_m5 0.7
rcell_vss_s5 vss_s5 cell_vss_s5 0.7
rcell_vdd_s5 vdd_s5 cell_vdd_s5 0.7
rcell_vss_m6 vss_m6 cell_vss_m6 0.7
rcell_vdd_m6 vdd_m6 cell_vdd_m6 0.7
rcell_vss_s6 vss_s6 cell_vss_s6 0.7
rcell_vdd_s6 vdd_s6 cell_vdd_s6 0.7
rcell_vss_m7 vss_m7 cell_vss_m7 0.7
rcell_vdd_m7 vdd_m7 cell_vdd_m7 0.7
rcell_vss_s7 vss_s7 cell_vss_s7 0.7
rcell_vdd_s7 vdd_s7 cell_vdd_s7 0.7
rcell_vss_m8 vss_m8 cell_vss_m8 0.7
rcell_vdd_m8 vdd_m8 cell_vdd_m8 0.7
rcell_vss_s8 vss_s8 cell_vss_s8 0.7
rcell_vdd_s8 vdd_s8 cell_vdd_s8 0.7
rcell_vss_m9 vss_m9 cell_vss_m9 0.7
rcell_vdd_m9 vdd_m9 cell_vdd_m9 0.7
rcell_vss_s9 vss_s9 cell_vss_s9 0.7
rcell_vdd_s9 vdd_s9 cell_vdd_s9 0.7
rcell_vss_m10 vss_m10 cell_vss_m10 0.7
rcell_vdd_m10 vdd_m10 cell_vdd_m10 0.7
rcell_vss_s10 vss_s10 cell_vss_s10 0.7
rcell_vdd_s10 vdd_s10 cell_vdd_s10 0.7
rcell_vss_x vss_x cell_vss_x 0.7
rcell_vdd_x vdd_x cell_vdd_x 0.7
XX cell_vdd_x cell_vss_x QP QN q3p q3n d1p d1n VBN RSWB maize_xor
XM1 cell_vdd_m1 cell_vss_m1 d1p d1n CKB CK m1p m1n VBN RSW RSWB maize_latch
XS1 cell_vdd_s1 cell_vss_s1 m1p m1n CK CKB q1p q1n VBN RSW RSWB maize_latch
XM2 cell_vdd_m2 cell_vss_m2 q1p q1n CKB CK m2p m2n VBN RSW RSWB maize_latch
XS2 cell_vdd_s2 cell_vss_s2 m2p m2n CK CKB q2p q2n VBN RSW RSWB maize_latch
XM3 cell_vdd_m3 cell_vss_m3 q2p q2n CKB CK RSP RSN m3p m3n VBN RSW RSWB maize_latch_rst
XS3 cell_vdd_s3 cell_vss_s3 m3p m3n CK CKB q3p q3n VBN RSW RSWB maize_latch
XM4 cell_vdd_m4 cell_vss_m4 q3p q3n CKB CK m4p m4n VBN RSW RSWB maize_latch
XS4 cell_vdd_s4 cell_vss_s4 m4p m4n CK CKB q4p q4n VBN RSW RSWB maize_latch
XM5 cell_vdd_m5 cell_vss_m5 q4p q4n CKB CK m5p m5n VBN RSW RSWB maize_latch
XS5 cell_vdd_s5 cell_vss_s5 m5p m5n CK CKB q5p q5n VBN RSW RSWB maize_latch
XM6 cell_vdd_m6 cell_vss_m6 q5p q5n CKB CK m6p m6n VBN RSW RSWB maize_latch
XS6 cell_vdd_s6 cell_vss_s6 m6p m6n CK CKB q6p q6n VBN RSW RSWB maize_latch
XM7 cell_vdd_m7 cell_vss_m7 q6p q6n CKB CK m7p m7n VBN RSW RSWB maize_latch
XS7 cell_vdd_s7 cell_vss_s7 m7p m7n CK CKB q7p q7n VBN RSW RSWB maize_latch
XM8 cell_vdd_m8 cell_vss_m8 q7p q7n CKB CK m8p m8n VBN RSW RSWB maize_latch
XS8 cell_vdd_s8 cell_vss_s8 m8p m8n CK CKB q8p q8n VBN RSW RSWB maize_latch
XM9 cell_vdd_m9 cell_vss_m9 q8p q8n CKB CK m9p m9n VBN RSW RSWB maize_latch
XS9 cell_vdd_s9 cell_vss_s9 m9p m9n CK CKB q9p q9n VBN RSW RSWB maize_latch
XM10 cell_vdd_m10 cell_vss_m10 q9p q9n CKB CK m10p m10n VBN RSW RSWB maize_latch
XS10 cell_vdd_s10 cell_vss_s10 m10p m10n CK CKB QP QN VBN RSW RSWB maize_latch
.ends lfsr_on_rails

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

* the IP as maize_top wires it, with the register on its rails
XBIAS VDD 0 IREF RATE VCKH VBN VBM VBL RSW RSWB VBN maize_bias
XCLK VDD 0 CKP CKN CK CKB VBN RSW RSWB VCKH maize_clkin
XRST VDD 0 RST CK CKB RSP RSN VBN RSW RSWB maize_rstin
XL VDD 0 CK CKB RSP RSN QP QN VBN RSW RSWB lfsr_on_rails
XBUF VDD 0 QP QN PNP PNN VBN RSWB maize_buf
XMOD VDD 0 PNP PNN LOP LON RFP RFN VBM VBL maize_mod
CWVBN VBN 0 80f
CWRSW RSW 0 80f
CWRSWB RSWB 0 80f
CWRSP RSP 0 20f
CWRSN RSN 0 20f
CWPNP PNP 0 20f
CWPNN PNN 0 20f
CWVBM VBM 0 20f
CWVBL VBL 0 20f
CWCK CK 0 60f
CWCKB CKB 0 60f
CWVCKH VCKH 0 20f
CWRFP RFP 0 30f
CWRFN RFN 0 30f

* estimated wire loads of the schematic LFSR, from the floorplan (latch pitch about 28 um, two rows
* of ten flip-flops, spine in the channel fed from the middle); the extracted layout replaces them
cwire_ck ck 0 150f
cwire_ckb ckb 0 150f
cwire_m1p xl.m1p 0 6f
cwire_m1n xl.m1n 0 6f
cwire_m2p xl.m2p 0 6f
cwire_m2n xl.m2n 0 6f
cwire_m3p xl.m3p 0 6f
cwire_m3n xl.m3n 0 6f
cwire_m4p xl.m4p 0 6f
cwire_m4n xl.m4n 0 6f
cwire_m5p xl.m5p 0 6f
cwire_m5n xl.m5n 0 6f
cwire_m6p xl.m6p 0 6f
cwire_m6n xl.m6n 0 6f
cwire_m7p xl.m7p 0 6f
cwire_m7n xl.m7n 0 6f
cwire_m8p xl.m8p 0 6f
cwire_m8n xl.m8n 0 6f
cwire_m9p xl.m9p 0 6f
cwire_m9n xl.m9n 0 6f
cwire_m10p xl.m10p 0 6f
cwire_m10n xl.m10n 0 6f
cwire_q1p xl.q1p 0 12f
cwire_q1n xl.q1n 0 12f
cwire_q2p xl.q2p 0 12f
cwire_q2n xl.q2n 0 12f
cwire_q3p xl.q3p 0 40f
cwire_q3n xl.q3n 0 40f
cwire_q4p xl.q4p 0 12f
cwire_q4n xl.q4n 0 12f
cwire_q5p xl.q5p 0 12f
cwire_q5n xl.q5n 0 12f
cwire_q6p xl.q6p 0 12f
cwire_q6n xl.q6n 0 12f
cwire_q7p xl.q7p 0 12f
cwire_q7n xl.q7n 0 12f
cwire_q8p xl.q8p 0 12f
cwire_q8n xl.q8n 0 12f
cwire_q9p xl.q9p 0 12f
cwire_q9n xl.q9n 0 12f
cwire_d1p xl.d1p 0 10f
cwire_d1n xl.d1n 0 10f
cwire_q10p qp 0 40f
cwire_q10n qn 0 40f

* latch states for the operating point
* The clock starts at its crossing, where every latch half reads; without these the ring through
* the XOR has no operating point that ngspice finds, and its transient fallback can run for hours.
.ic v(xl.m1p)={vdd} v(xl.m1n)={0.8*vdd} v(xl.m2p)={vdd} v(xl.m2n)={0.8*vdd}
+ v(xl.m3p)={vdd} v(xl.m3n)={0.8*vdd} v(xl.m4p)={vdd} v(xl.m4n)={0.8*vdd}
+ v(xl.m5p)={vdd} v(xl.m5n)={0.8*vdd} v(xl.m6p)={vdd} v(xl.m6n)={0.8*vdd}
+ v(xl.m7p)={vdd} v(xl.m7n)={0.8*vdd} v(xl.m8p)={vdd} v(xl.m8n)={0.8*vdd}
+ v(xl.m9p)={vdd} v(xl.m9n)={0.8*vdd} v(xl.m10p)={vdd} v(xl.m10n)={0.8*vdd}
+ v(xl.q1p)={vdd} v(xl.q1n)={0.8*vdd} v(xl.q2p)={vdd} v(xl.q2n)={0.8*vdd}
+ v(xl.q3p)={vdd} v(xl.q3n)={0.8*vdd} v(xl.q4p)={vdd} v(xl.q4n)={0.8*vdd}
+ v(xl.q5p)={vdd} v(xl.q5n)={0.8*vdd} v(xl.q6p)={vdd} v(xl.q6n)={0.8*vdd}
+ v(xl.q7p)={vdd} v(xl.q7n)={0.8*vdd} v(xl.q8p)={vdd} v(xl.q8n)={0.8*vdd}
+ v(xl.q9p)={vdd} v(xl.q9n)={0.8*vdd} v(QP)={vdd} v(QN)={0.8*vdd}
+ v(xrst.m1p)={0.8*vdd} v(xrst.m1n)={vdd} v(xrst.f1p)={0.8*vdd} v(xrst.f1n)={vdd}
+ v(xrst.m2p)={0.8*vdd} v(xrst.m2n)={vdd} v(xrst.f2p)={0.8*vdd} v(xrst.f2n)={vdd}
+ v(RSP)={0.8*vdd} v(RSN)={vdd}

.save v(xl.cell_vss_m1) v(xl.cell_vss_s5) v(xl.cell_vss_x) v(ckps) v(ckns) v(RST) v(CK) v(CKB) v(RSP) v(RSN) v(PNP) v(PNN)
+ v(RFP) v(RFN) v(LOP) v(LON) i(Vdd) v(VDD)
+ v(xbias.replica_tail) v(xbias.ota_out) v(xbias.ota_source) v(xmod.tail) v(VBN) v(VCKH)
+ v(xl.m1p) v(xl.m1n) v(xl.q1p) v(xl.q1n) v(xl.m3p) v(xl.m3n) v(xl.m5p) v(xl.m5n) v(xl.q5p) v(xl.q5n)
+ v(xl.xm1.tail) v(xl.xs1.tail) v(xl.xm2.tail) v(xl.xs2.tail) v(xl.xm3.xl.tail) v(xl.xs3.tail)
+ v(xl.xm4.tail) v(xl.xs4.tail) v(xl.xm5.tail) v(xl.xs5.tail) v(xl.xm6.tail) v(xl.xs6.tail)
+ v(xl.xm7.tail) v(xl.xs7.tail) v(xl.xm8.tail) v(xl.xs8.tail) v(xl.xm9.tail) v(xl.xs9.tail)
+ v(xl.xm10.tail) v(xl.xs10.tail) v(xl.xx.tail) v(xl.xm3.rs)

.option klu
.csparam tstop={tstop}
.csparam trel={trel}
.tran 40p {tstop}
.control
run
print tstop > chip.stop
* operating points over the coded part of the run
* A .meas line outside the control block would make ngspice -b run the transient twice.
meas tran op_latch_tail_min_v min v(xl.xs5.tail) from=$&trel to=$&tstop
meas tran op_latch_tail_max_v max v(xl.xs5.tail) from=$&trel to=$&tstop
meas tran op_xor_tail_min_v min v(xl.xx.tail) from=$&trel to=$&tstop
meas tran op_replica_tail_v avg v(xbias.replica_tail) from=$&trel to=$&tstop
meas tran op_ck_high_v max v(CK) from=$&trel to=$&tstop
meas tran op_ck_low_v min v(CK) from=$&trel to=$&tstop
meas tran op_ota_out_v avg v(xbias.ota_out) from=$&trel to=$&tstop
meas tran op_ota_source_v avg v(xbias.ota_source) from=$&trel to=$&tstop
meas tran op_mod_tail_min_v min v(xmod.tail) from=$&trel to=$&tstop
meas tran op_vbn_v avg v(VBN) from=$&trel to=$&tstop
meas tran rail_vss_m1_v avg v(xl.cell_vss_m1) from=$&trel to=$&tstop
meas tran rail_vss_s5_v avg v(xl.cell_vss_s5) from=$&trel to=$&tstop
meas tran rail_vss_xor_v avg v(xl.cell_vss_x) from=$&trel to=$&tstop
meas tran op_vckh_v avg v(VCKH) from=$&trel to=$&tstop

set wr_singlescale
set wr_vecnames
let bclk = v(ckps) - v(ckns)
let rst = v(RST)
let ck = v(CK)
let ckb = v(CKB)
let rsp = v(RSP)
let rsn = v(RSN)
let pnp = v(PNP)
let pnn = v(PNN)
let rfp = v(RFP)
let rfn = v(RFN)
let lop = v(LOP)
let lon = v(LON)
let idd = -i(Vdd)
let vdd = v(VDD)
wrdata chip.dat bclk rst ck ckb rsp rsn pnp pnn rfp rfn lop lon idd vdd

* latch record, as in the chip bench
let m1 = v(xl.m1p) - v(xl.m1n)
let s1 = v(xl.q1p) - v(xl.q1n)
let m3 = v(xl.m3p) - v(xl.m3n)
let m5 = v(xl.m5p) - v(xl.m5n)
let s5 = v(xl.q5p) - v(xl.q5n)
let s10 = v(QP) - v(QN)
let tail_m1 = v(xl.xm1.tail)
let tail_s1 = v(xl.xs1.tail)
let tail_m2 = v(xl.xm2.tail)
let tail_s2 = v(xl.xs2.tail)
let tail_m3 = v(xl.xm3.xl.tail)
let tail_s3 = v(xl.xs3.tail)
let tail_m4 = v(xl.xm4.tail)
let tail_s4 = v(xl.xs4.tail)
let tail_m5 = v(xl.xm5.tail)
let tail_s5 = v(xl.xs5.tail)
let tail_m6 = v(xl.xm6.tail)
let tail_s6 = v(xl.xs6.tail)
let tail_m7 = v(xl.xm7.tail)
let tail_s7 = v(xl.xs7.tail)
let tail_m8 = v(xl.xm8.tail)
let tail_s8 = v(xl.xs8.tail)
let tail_m9 = v(xl.xm9.tail)
let tail_s9 = v(xl.xs9.tail)
let tail_m10 = v(xl.xm10.tail)
let tail_s10 = v(xl.xs10.tail)
let tail_x = v(xl.xx.tail)
let tail_r3 = v(xl.xm3.rs)
print tstop > latches.stop
wrdata latches.dat ck ckb rst vdd m1 s1 m3 m5 s5 s10 tail_m1 tail_s1 tail_m2 tail_s2 tail_m3 tail_s3 tail_m4 tail_s4 tail_m5 tail_s5 tail_m6 tail_s6 tail_m7 tail_s7 tail_m8 tail_s8 tail_m9 tail_s9 tail_m10 tail_s10 tail_x tail_r3
.endc
.end
