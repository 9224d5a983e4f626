MAIZE register bench: the drawn register alone, race margin and read-side dip of every latch
* Nets inside the drawn register go by their extracted names (xm3_xl_sk for xm3.xl.sk).

.param rate={chip_rate}
.param per={1u/rate}
.param nchips=24
.param trel={13*per}
.param trise={trel-10*per}
.param tstop={trel+(nchips+2)*per}
.param tedge=100p

* supply
vdd vdd 0 {vdd}

* tail bias: a bench reference into one tail finger, a tenth of a latch's 0.2*VDD over R0
ivbn vdd vbn {0.2*vdd/1280/10}
xvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
cvbn vbn 0 1p

* rate select, CMOS from 1 kohm
vrsw rsw_source 0 {rate > 250 ? vdd : 0}
vrswb rswb_source 0 {rate > 250 ? 0 : vdd}
rrsw rsw_source rsw 1k
rrswb rswb_source rswb 1k

* clock at the level clkin gives it: 0.93 V middle, 0.46 Vpp, 150 ps edges, 100 ohm like a follower;
* RST releases half a period from a rising edge
vck cks 0 pulse(0.70 1.16 {per/2} 150p 150p {per/2-150p} {per})
vckb ckbs 0 pulse(1.16 0.70 {per/2} 150p 150p {per/2-150p} {per})
rck cks ck 100
rckb ckbs ckb 100
cwire_ckout ck 0 60f
cwire_ckbout ckb 0 60f

* reset at latch level through a latch load, ten periods
vrsp rsps 0 pwl(0 {0.8*vdd} {trise} {0.8*vdd} {trise+tedge} {vdd} {trel} {vdd} {trel+tedge} {0.8*vdd})
vrsn rsns 0 pwl(0 {vdd} {trise} {vdd} {trise+tedge} {0.8*vdd} {trel} {0.8*vdd} {trel+tedge} {vdd})
rrsp rsps rsp 1280
rrsn rsns rsn 1280

* register, loaded by a latch-sized input pair as the code buffer's first stage loads Q10
xl vdd 0 ck ckb rsp rsn qp qn vbn rsw rswb maize_lfsr
xloadp vdd qp load_tail 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xloadn vdd qn load_tail 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
iload load_tail 0 {0.2*vdd/1280}
cwire_qp qp 0 20f
cwire_qn qn 0 20f

* latch states for the operating point
.ic v(xl.m1p)={vdd} v(xl.m1n)={0.8*vdd} v(xl.q1p)={vdd} v(xl.q1n)={0.8*vdd}
+ v(xl.m2p)={vdd} v(xl.m2n)={0.8*vdd} v(xl.q2p)={vdd} v(xl.q2n)={0.8*vdd}
+ v(xl.m3p)={vdd} v(xl.m3n)={0.8*vdd} v(xl.q3p)={vdd} v(xl.q3n)={0.8*vdd}
+ v(xl.m4p)={vdd} v(xl.m4n)={0.8*vdd} v(xl.q4p)={vdd} v(xl.q4n)={0.8*vdd}
+ v(xl.m5p)={vdd} v(xl.m5n)={0.8*vdd} v(xl.q5p)={vdd} v(xl.q5n)={0.8*vdd}
+ v(xl.m6p)={vdd} v(xl.m6n)={0.8*vdd} v(xl.q6p)={vdd} v(xl.q6n)={0.8*vdd}
+ v(xl.m7p)={vdd} v(xl.m7n)={0.8*vdd} v(xl.q7p)={vdd} v(xl.q7n)={0.8*vdd}
+ v(xl.m8p)={vdd} v(xl.m8n)={0.8*vdd} v(xl.q8p)={vdd} v(xl.q8n)={0.8*vdd}
+ v(xl.m9p)={vdd} v(xl.m9n)={0.8*vdd} v(xl.q9p)={vdd} v(xl.q9n)={0.8*vdd}
+ v(xl.m10p)={vdd} v(xl.m10n)={0.8*vdd} v(qp)={vdd} v(qn)={0.8*vdd}

.save v(ck) v(ckb) v(xl.xm1_sk) v(xl.xm1_tail) v(xl.xm1_dpg) v(xl.xm1_dng) v(xl.m1p) v(xl.m1n)
+ v(xl.xs1_sk) v(xl.xs1_tail) v(xl.xs1_dpg) v(xl.xs1_dng) v(xl.q1p) v(xl.q1n)
+ v(xl.xm2_sk) v(xl.xm2_tail) v(xl.xm2_dpg) v(xl.xm2_dng) v(xl.m2p) v(xl.m2n)
+ v(xl.xs2_sk) v(xl.xs2_tail) v(xl.xs2_dpg) v(xl.xs2_dng) v(xl.q2p) v(xl.q2n)
+ v(xl.xm3_xl_sk) v(xl.xm3_xl_tail) v(xl.xm3_xl_dpg) v(xl.xm3_xl_dng) v(xl.m3p) v(xl.m3n)
+ v(xl.xs3_sk) v(xl.xs3_tail) v(xl.xs3_dpg) v(xl.xs3_dng) v(xl.q3p) v(xl.q3n)
+ v(xl.xm4_sk) v(xl.xm4_tail) v(xl.xm4_dpg) v(xl.xm4_dng) v(xl.m4p) v(xl.m4n)
+ v(xl.xs4_sk) v(xl.xs4_tail) v(xl.xs4_dpg) v(xl.xs4_dng) v(xl.q4p) v(xl.q4n)
+ v(xl.xm5_sk) v(xl.xm5_tail) v(xl.xm5_dpg) v(xl.xm5_dng) v(xl.m5p) v(xl.m5n)
+ v(xl.xs5_sk) v(xl.xs5_tail) v(xl.xs5_dpg) v(xl.xs5_dng) v(xl.q5p) v(xl.q5n)
+ v(xl.xm6_sk) v(xl.xm6_tail) v(xl.xm6_dpg) v(xl.xm6_dng) v(xl.m6p) v(xl.m6n)
+ v(xl.xs6_sk) v(xl.xs6_tail) v(xl.xs6_dpg) v(xl.xs6_dng) v(xl.q6p) v(xl.q6n)
+ v(xl.xm7_sk) v(xl.xm7_tail) v(xl.xm7_dpg) v(xl.xm7_dng) v(xl.m7p) v(xl.m7n)
+ v(xl.xs7_sk) v(xl.xs7_tail) v(xl.xs7_dpg) v(xl.xs7_dng) v(xl.q7p) v(xl.q7n)
+ v(xl.xm8_sk) v(xl.xm8_tail) v(xl.xm8_dpg) v(xl.xm8_dng) v(xl.m8p) v(xl.m8n)
+ v(xl.xs8_sk) v(xl.xs8_tail) v(xl.xs8_dpg) v(xl.xs8_dng) v(xl.q8p) v(xl.q8n)
+ v(xl.xm9_sk) v(xl.xm9_tail) v(xl.xm9_dpg) v(xl.xm9_dng) v(xl.m9p) v(xl.m9n)
+ v(xl.xs9_sk) v(xl.xs9_tail) v(xl.xs9_dpg) v(xl.xs9_dng) v(xl.q9p) v(xl.q9n)
+ v(xl.xm10_sk) v(xl.xm10_tail) v(xl.xm10_dpg) v(xl.xm10_dng) v(xl.m10p) v(xl.m10n)
+ v(xl.xs10_sk) v(xl.xs10_tail) v(xl.xs10_dpg) v(xl.xs10_dng) v(qp) v(qn)

* A 10 ps step, since the race margin and the dip are tens of ps.
.option klu
.csparam tstop={tstop}
.csparam trel={trel}
.tran 10p {tstop} {trel} 10p

.control
run
print tstop > race.stop
let ck = v(ck)
let ckb = v(ckb)
let m1_read = v(xl.xm1_sk) - v(xl.xm1_tail)
let m1_gate = v(xl.xm1_dpg) - v(xl.xm1_dng)
let m1_out = v(xl.m1p) - v(xl.m1n)
let s1_read = v(xl.xs1_sk) - v(xl.xs1_tail)
let s1_gate = v(xl.xs1_dpg) - v(xl.xs1_dng)
let s1_out = v(xl.q1p) - v(xl.q1n)
let m2_read = v(xl.xm2_sk) - v(xl.xm2_tail)
let m2_gate = v(xl.xm2_dpg) - v(xl.xm2_dng)
let m2_out = v(xl.m2p) - v(xl.m2n)
let s2_read = v(xl.xs2_sk) - v(xl.xs2_tail)
let s2_gate = v(xl.xs2_dpg) - v(xl.xs2_dng)
let s2_out = v(xl.q2p) - v(xl.q2n)
let m3_read = v(xl.xm3_xl_sk) - v(xl.xm3_xl_tail)
let m3_gate = v(xl.xm3_xl_dpg) - v(xl.xm3_xl_dng)
let m3_out = v(xl.m3p) - v(xl.m3n)
let s3_read = v(xl.xs3_sk) - v(xl.xs3_tail)
let s3_gate = v(xl.xs3_dpg) - v(xl.xs3_dng)
let s3_out = v(xl.q3p) - v(xl.q3n)
let m4_read = v(xl.xm4_sk) - v(xl.xm4_tail)
let m4_gate = v(xl.xm4_dpg) - v(xl.xm4_dng)
let m4_out = v(xl.m4p) - v(xl.m4n)
let s4_read = v(xl.xs4_sk) - v(xl.xs4_tail)
let s4_gate = v(xl.xs4_dpg) - v(xl.xs4_dng)
let s4_out = v(xl.q4p) - v(xl.q4n)
let m5_read = v(xl.xm5_sk) - v(xl.xm5_tail)
let m5_gate = v(xl.xm5_dpg) - v(xl.xm5_dng)
let m5_out = v(xl.m5p) - v(xl.m5n)
let s5_read = v(xl.xs5_sk) - v(xl.xs5_tail)
let s5_gate = v(xl.xs5_dpg) - v(xl.xs5_dng)
let s5_out = v(xl.q5p) - v(xl.q5n)
let m6_read = v(xl.xm6_sk) - v(xl.xm6_tail)
let m6_gate = v(xl.xm6_dpg) - v(xl.xm6_dng)
let m6_out = v(xl.m6p) - v(xl.m6n)
let s6_read = v(xl.xs6_sk) - v(xl.xs6_tail)
let s6_gate = v(xl.xs6_dpg) - v(xl.xs6_dng)
let s6_out = v(xl.q6p) - v(xl.q6n)
let m7_read = v(xl.xm7_sk) - v(xl.xm7_tail)
let m7_gate = v(xl.xm7_dpg) - v(xl.xm7_dng)
let m7_out = v(xl.m7p) - v(xl.m7n)
let s7_read = v(xl.xs7_sk) - v(xl.xs7_tail)
let s7_gate = v(xl.xs7_dpg) - v(xl.xs7_dng)
let s7_out = v(xl.q7p) - v(xl.q7n)
let m8_read = v(xl.xm8_sk) - v(xl.xm8_tail)
let m8_gate = v(xl.xm8_dpg) - v(xl.xm8_dng)
let m8_out = v(xl.m8p) - v(xl.m8n)
let s8_read = v(xl.xs8_sk) - v(xl.xs8_tail)
let s8_gate = v(xl.xs8_dpg) - v(xl.xs8_dng)
let s8_out = v(xl.q8p) - v(xl.q8n)
let m9_read = v(xl.xm9_sk) - v(xl.xm9_tail)
let m9_gate = v(xl.xm9_dpg) - v(xl.xm9_dng)
let m9_out = v(xl.m9p) - v(xl.m9n)
let s9_read = v(xl.xs9_sk) - v(xl.xs9_tail)
let s9_gate = v(xl.xs9_dpg) - v(xl.xs9_dng)
let s9_out = v(xl.q9p) - v(xl.q9n)
let m10_read = v(xl.xm10_sk) - v(xl.xm10_tail)
let m10_gate = v(xl.xm10_dpg) - v(xl.xm10_dng)
let m10_out = v(xl.m10p) - v(xl.m10n)
let s10_read = v(xl.xs10_sk) - v(xl.xs10_tail)
let s10_gate = v(xl.xs10_dpg) - v(xl.xs10_dng)
let s10_out = v(qp) - v(qn)
set wr_singlescale
set wr_vecnames
wrdata race.dat ck ckb m1_read m1_gate m1_out s1_read s1_gate s1_out m2_read m2_gate m2_out s2_read s2_gate s2_out m3_read m3_gate m3_out s3_read s3_gate s3_out m4_read m4_gate m4_out s4_read s4_gate s4_out m5_read m5_gate m5_out s5_read s5_gate s5_out m6_read m6_gate m6_out s6_read s6_gate s6_out m7_read m7_gate m7_out s7_read s7_gate s7_out m8_read m8_gate m8_out s8_read s8_gate s8_out m9_read m9_gate m9_out s9_read s9_gate s9_out m10_read m10_gate m10_out s10_read s10_gate s10_out
.endc
.end
