MAIZE skew bench: dead time between master and slave read windows

.param rate={chip_rate}
.param rate_scale={chip_rate < 300 ? 0.25 : 1}
.param per={1u/rate}
.param tstep={per/200}
* the record starts after four time constants of the clock coupling
.param tsettle=60n
.param tstop={tsettle+20*per}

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

* clock, 600 mVppd sine at VDD-0.3 V, 50 ohm a side
vckp ckp_source 0 sin({vdd-0.3} 0.15 {rate*1meg} 0)
vckn ckn_source 0 sin({vdd-0.3} -0.15 {rate*1meg} 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xclk vdd 0 ckp ckn ck ckb vbn rsw rswb vckh maize_clkin

* flip-flop under test, toggling
xm vdd 0 sqn sqp ckb ck mp mn vbn rsw rswb maize_latch
xs vdd 0 mp mn ck ckb sqp sqn vbn rsw rswb maize_latch

* next stage's master
xnext vdd 0 sqp sqn ckb ck np nn vbn rsw rswb maize_latch

* rest of the register's clock load
* Ten more toggling flip-flops, so the clock sees the twenty further latches
* of the register as gates with their own switching, not as a lumped capacitor.
.subckt bench_toggle VDD VSS CK CKB VBN RSW RSWB
XM VDD VSS QN QP CKB CK MP MN VBN RSW RSWB maize_latch
XS VDD VSS MP MN CK CKB QP QN VBN RSW RSWB maize_latch
.ends bench_toggle
xload1 vdd 0 ck ckb vbn rsw rswb bench_toggle
xload2 vdd 0 ck ckb vbn rsw rswb bench_toggle
xload3 vdd 0 ck ckb vbn rsw rswb bench_toggle
xload4 vdd 0 ck ckb vbn rsw rswb bench_toggle
xload5 vdd 0 ck ckb vbn rsw rswb bench_toggle
xload6 vdd 0 ck ckb vbn rsw rswb bench_toggle
xload7 vdd 0 ck ckb vbn rsw rswb bench_toggle
xload8 vdd 0 ck ckb vbn rsw rswb bench_toggle
xload9 vdd 0 ck ckb vbn rsw rswb bench_toggle
xload10 vdd 0 ck ckb vbn rsw rswb bench_toggle

* start every flip-flop from a defined state
* The clock starts at balance, where a toggling flip-flop has a metastable
* solution, so the operating point alone would leave the outputs at zero.
.ic v(mp)={vdd} v(mn)={0.8*vdd} v(sqp)={vdd} v(sqn)={0.8*vdd}
+ v(xload1.mp)={vdd} v(xload1.mn)={0.8*vdd} v(xload1.qp)={vdd} v(xload1.qn)={0.8*vdd}
+ v(xload2.mp)={vdd} v(xload2.mn)={0.8*vdd} v(xload2.qp)={vdd} v(xload2.qn)={0.8*vdd}
+ v(xload3.mp)={vdd} v(xload3.mn)={0.8*vdd} v(xload3.qp)={vdd} v(xload3.qn)={0.8*vdd}
+ v(xload4.mp)={vdd} v(xload4.mn)={0.8*vdd} v(xload4.qp)={vdd} v(xload4.qn)={0.8*vdd}
+ v(xload5.mp)={vdd} v(xload5.mn)={0.8*vdd} v(xload5.qp)={vdd} v(xload5.qn)={0.8*vdd}
+ v(xload6.mp)={vdd} v(xload6.mn)={0.8*vdd} v(xload6.qp)={vdd} v(xload6.qn)={0.8*vdd}
+ v(xload7.mp)={vdd} v(xload7.mn)={0.8*vdd} v(xload7.qp)={vdd} v(xload7.qn)={0.8*vdd}
+ v(xload8.mp)={vdd} v(xload8.mn)={0.8*vdd} v(xload8.qp)={vdd} v(xload8.qn)={0.8*vdd}
+ v(xload9.mp)={vdd} v(xload9.mn)={0.8*vdd} v(xload9.qp)={vdd} v(xload9.qn)={0.8*vdd}
+ v(xload10.mp)={vdd} v(xload10.mn)={0.8*vdd} v(xload10.qp)={vdd} v(xload10.qn)={0.8*vdd}

* estimated wire loads of the register, from the floorplan: the spine inside the LFSR and the
* runs outside it on the clock, neighbouring latches on the data
cwire_ck ck 0 210f
cwire_ckb ckb 0 210f
cwire_mp mp 0 6f
cwire_mn mn 0 6f
cwire_sqp sqp 0 12f
cwire_sqn sqn 0 12f
cwire_np np 0 6f
cwire_nn nn 0 6f

.save v(ck) v(ckb) v(xm.sk) v(xm.tail) v(xs.sk) v(xs.tail) v(sqp) v(sqn)
.option klu
.csparam tstop={tstop}
.tran {tstep} {tstop} {tsettle} {tstep}

.control
run
print tstop > skew.stop

* clock, read-side drops across R_skew and the slave output
let ck = v(ck)
let ckb = v(ckb)
let master = v(xm.sk) - v(xm.tail)
let slave = v(xs.sk) - v(xs.tail)
let q = v(sqp) - v(sqn)
set wr_singlescale
set wr_vecnames
wrdata skew.dat ck ckb master slave q
.endc
.end
