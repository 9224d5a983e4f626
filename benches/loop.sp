* MAIZE replica-bias loop gain, broken at the replica tail gate
.include spice/maize_lfsr.spice

* parameters
.param rate_level = {chip_rate > 300 ? vdd : 0}

* supplies and pins
Vdd VDD 0 {vdd}
Iref VDD IREF 50u
Rref VDD IREF 10meg
Vrate rate_source 0 {rate_level}
Rrate rate_source RATE 1k
* RST held high, as while the loop settles after power-up. The register then sits in its start
* state, where every latch's input agrees with its output, and Newton finds that state unaided;
* nodesets on the latches only slowed it, and failed at ff_cold 125.
Vrst rst_source 0 {vdd}
Rrst rst_source RST 200

* clock pins at their common mode, carrier pins at rest
Vckp ckp_source 0 {vdd - 0.3}
Vckn ckn_source 0 {vdd - 0.3}
Rckp ckp_source CKP 50
Rckn ckn_source CKN 50
Vlop lop_source 0 0
Vlon lon_source 0 0
Rlop lop_source LOP 50
Rlon lon_source LON 50

* the IP as in maize_top, with the replica gate VBR brought out
Vcore VDD core_supply 0
XBIAS core_supply 0 IREF RATE VCKH VBN VBM VBL RSW RSWB VBR maize_bias
XCLK VDD 0 CKP CKN CK CKB VBN RSW RSWB VCKH maize_clkin
XRST VDD 0 RST CK CKB RSP RSN VBN RSW RSWB maize_rstin
XLFSR VDD 0 CK CKB RSP RSN QP QN VBN RSW RSWB maize_lfsr
XBUF VDD 0 QP QN PNP PNN VBN RSWB maize_buf
XMOD VDD 0 PNP PNN LOP LON RFP RFN VBM VBL maize_mod

* loop break
* DC closes the loop through the inductor; AC drives the replica gate through the capacitor
Lbreak VBN VBR 1meg
Cinject inject VBR 1
Vinject inject 0 dc 0 ac 1

* wire loads, as in maize_top
CWVBN VBN 0 80f
CWRSW RSW 0 80f
CWRSWB RSWB 0 80f
CWRSP RSP 0 20f
CWRSN RSN 0 20f
CWPNP PNP 0 20f
CWPNN PNN 0 20f
CWVBM VBM 0 20f
CWVBL VBL 0 20f
* clock runs outside the register; its spine is in the extraction
CWCK CK 0 60f
CWCKB CKB 0 60f
CWVCKH VCKH 0 20f
CWRFP RFP 0 30f
CWRFN RFN 0 30f

* RF load, 100 ohm differential and the pads
Rload RFP RFN 100
Cpadp RFP 0 200f
Cpadn RFN 0 200f

.control
op
let vbn = v(vbn)
let ota_out = v(xbias.ota_out)
let ota_source = v(xbias.ota_source)
let replica_tail_vds = v(xbias.replica_tail)
let replica_out = v(xbias.replica_out)
let replica_swing = v(vdd) - v(xbias.replica_out)
* stage 5's slave, clocked by clkin, with the clock at its crossing as in every DC point here
let latch_tail_vds = v(xlfsr.xs5_tail)
let latch_swing = v(xlfsr.q5p) - v(xlfsr.q5n)
let ck_level = v(ck)
print vbn
print ota_out
print ota_source
print replica_tail_vds
print replica_out
print replica_swing
print latch_tail_vds
print latch_swing
print ck_level
* bias core current, IREF included
let core_ma = (i(vcore) + 50u) * 1e3
print core_ma

save vbn vbr
ac dec 20 10 1g
let loop_gain = -v(vbn) / v(vbr)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let phase_wrapped = phase_deg - 360 * ceil((phase_deg - 180) / 360)
let phase_size = abs(phase_wrapped)
meas ac dc_gain_db find gain_db at=10
meas ac low_frequency_phase_deg find phase_wrapped at=10
meas ac unity_gain_hz when gain_db=0 fall=1
meas ac unity_phase_size find phase_size at=$&unity_gain_hz
let unity_gain_mhz = unity_gain_hz / 1e6

* margin
* Taken from the largest phase, wrapped into (-180, 180], anywhere the loop still has gain, not only
* at the crossing. A loop of the wrong sign starts near 180 degrees and so reads near zero margin,
* where the phase at the crossing alone could still look healthy.
meas ac band_phase_size max phase_size from=10 to=$&unity_gain_hz
let worst_phase_size = band_phase_size
if unity_phase_size > band_phase_size
  let worst_phase_size = unity_phase_size
end
let phase_margin_deg = 180 - worst_phase_size
print unity_gain_mhz
print phase_margin_deg
.endc
.end
