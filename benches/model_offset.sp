MAIZE model block: read-pair input offset of separately drawn latches in their read phase

* A nominal header leaves the kit's mismatch switched off, so this deck switches it on with its own
* seed. ngspice keeps the first seed it reads, so the command drops the header's seed line.
.param MC_MM_SWITCH=1
.option seed=41

* supply and bias, replica loop closed, clock input at rest to set VCKH
vdd vdd 0 {vdd}
iiref vdd iref 50u
riref vdd iref 1meg
vrate rate_source 0 {chip_rate > 250 ? vdd : 0}
rrate rate_source rate 1k
xbias vdd 0 iref rate vckh vbn vbm vbl rsw rswb vbn maize_bias
vckp ckp_source 0 {vdd-0.3}
vckn ckn_source 0 {vdd-0.3}
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xclk vdd 0 ckp ckn clock_rest_p clock_rest_n vbn rsw rswb vckh maize_clkin

* clock held in the read phase at the levels clkin gives, from the flip-flop run at this supply
vck ck 0 {clock_high}
vckb ckb 0 {clock_low}

* differential input about the latch output's common level, swept
vdiff diff 0 dc 0
vcommon common 0 {input_common}
einp inp common diff 0 0.5
einn inn common diff 0 -0.5

* one latch, fed through its own 1.28 kohm source
.subckt model_offset_latch VDD VSS INP INN CK CKB QP QN VBN RSW RSWB
RSP INP DP 1.28k
RSN INN DN 1.28k
XL VDD VSS DP DN CK CKB QP QN VBN RSW RSWB maize_latch
.ends model_offset_latch

* latches under test
* The command adds one X line a latch (xlatch1, xlatch2, ...) on inp, inn, ck and ckb, with outputs
* q1p, q1n and so on. They are separate instances, since copies made with m= share one draw.
