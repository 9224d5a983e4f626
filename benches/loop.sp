* MAIZE replica-bias loop gain, double injection at the bias block's VBN pin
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

* the IP as in maize_top, with the bias block's VBN pin on its own node
* VBN leaves the bias block by this one pin and comes back to the replica by two paths, its tail gate
* (VBR) and clkin's level replica (VCKH), so a probe in series with the pin sits in both. A voltage run
* and a current run through the probe (Middlebrook's double injection) give the loop gain with the
* loading on both sides of the pin kept.
Vcore VDD core_supply 0
XBIAS core_supply 0 IREF RATE VCKH vbn_pin VBM VBL RSW RSWB VBN maize_bias
XCLK VDD 0 CKP CKN CK CKB VBN RSW RSWB VCKH maize_clkin
XRST VDD 0 RST CK CKB RSP RSN VBN RSW RSWB maize_rstin
XLFSR VDD 0 CK CKB RSP RSN QP QN VBN RSW RSWB maize_lfsr
XBUF VDD 0 QP QN PNP PNN VBN RSWB maize_buf
XMOD VDD 0 PNP PNN LOP LON RFP RFN VBM VBL maize_mod

* loop probe
Vprobe VBN vbn_pin dc 0 ac 1
Iprobe 0 vbn_pin dc 0 ac 0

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
let target = 0.2 * v(vdd)
let vbn = v(vbn)
let ota_out = v(xbias.ota_out)
let ota_source = v(xbias.ota_source)
let ota_mirror = v(xbias.ota_mirror)
let replica_tail_vds = v(xbias.replica_tail)
let replica_out = v(xbias.replica_out)
let replica_swing = v(vdd) - v(xbias.replica_out)
let replica_error_pct = 100 * (replica_swing / target - 1)
let vckh = v(vckh)
* stage 10's slave at its ports, with the clock at its crossing as in every DC point here
let latch_swing = v(qp) - v(qn)
let latch_error_pct = 100 * (abs(latch_swing) / target - 1)
let ck_level = v(ck)
print vbn
print ota_out
print ota_source
print ota_mirror
print replica_tail_vds
print replica_out
print replica_swing
print replica_error_pct
let replica_error_size_pct = abs(replica_error_pct)
print replica_error_size_pct
print vckh
print latch_swing
print latch_error_pct
print ck_level
* bias core current, IREF included
let core_ma = (i(vcore) + 50u) * 1e3
print core_ma

* voltage run, then current run
save vbn vbn_pin vprobe#branch xbias.ota_out xbias.replica_out xbias.reference
ac dec 20 10 1g
set voltage_plot = $curplot

* error amplifier's own gain at 10 Hz, from the same run
let ota_gain_curve = mag(v(xbias.ota_out) / (v(xbias.replica_out) - v(xbias.reference)))
meas ac ota_gain find ota_gain_curve at=10
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
set current_plot = $curplot

* loop gain, T = (Tv*Ti - 1)/(Tv + Ti + 2)
* Tv is the pin's return over the net's drive in the voltage run. Ti is the current into the pin over
* the current into the net in the current run; the probe's branch current flows from the net into the pin.
let tv = -{$voltage_plot}.v(vbn_pin) / {$voltage_plot}.v(vbn)
let ti = (1 + {$current_plot}.vprobe#branch) / (-{$current_plot}.vprobe#branch)
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let phase_wrapped = phase_deg - 360 * ceil((phase_deg - 180) / 360)
let phase_size = abs(phase_wrapped)
meas ac dc_gain_db find gain_db at=10
meas ac low_frequency_phase_deg find phase_wrapped at=10
* A loop latched at a rail has no gain left and never crosses 0 dB. The margin is then not printed,
* so its row reads as not measured, while the operating point above shows the latch-up.
let unity_gain_hz = 0
meas ac unity_gain_hz when gain_db=0 fall=1
if unity_gain_hz > 0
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
end

* closed-loop check at DC
* A step in series with the pin splits into -T/(1+T) on the pin and 1/(1+T) on the net, with no gate
* current to load it, so the ratio of the two moves is the DC loop gain from operating points alone.
* The net moves only microvolts, so these two points are solved to tight tolerances. They come
* last, because a loop of the wrong sign would leave its unstable balance and latch at a rail.
option reltol=1e-7 vntol=1e-10
alter vprobe dc = 10m
op
let pin_high = v(vbn_pin)
let net_high = v(vbn)
alter vprobe dc = -10m
op
let pin_step = op2.pin_high - v(vbn_pin)
let net_step = op2.net_high - v(vbn)
let closed_loop_gain_db = db(abs(pin_step / net_step) + 1e-12)
print closed_loop_gain_db
.endc
.end
