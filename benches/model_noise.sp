MAIZE model block: noise of the clock input at its crossing, for an estimate of the clock jitter

* The clock pins sit at their common mode, so the operating point is the crossing, where the
* jitter is made. ngspice has no periodic noise analysis, so this is an estimate.

* supply and bias, replica loop closed
vdd vdd 0 {vdd}
iiref vdd iref 50u
riref vdd iref 1meg
vrate rate_source 0 {chip_rate > 250 ? vdd : 0}
rrate rate_source rate 1k
xbias vdd 0 iref rate vckh vbn vbm vbl rsw rswb vbn maize_bias
cwire_vbn vbn 0 80f
cwire_rsw rsw 0 80f
cwire_rswb rswb 0 80f
cwire_vckh vckh 0 20f

* clock pins at the crossing, 50 ohm a side
vckp ckp_source 0 dc {vdd-0.3} ac 0.5
vckn ckn_source 0 dc {vdd-0.3} ac -0.5
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xclk vdd 0 ckp ckn ck ckb vbn rsw rswb vckh maize_clkin

* clock load of the register and rstin, lumped
* 25 latches: 250 tail fingers under one clock device of W=10 on each of CK and CKB a latch, drains
* on VDD, and the register's spine and the runs outside it.
xtails held_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=250 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcks vdd ck held_tail 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xckbs vdd ckb held_tail 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsws held_tail rsw held_tail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=25 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwire_ck ck 0 210f
cwire_ckb ckb 0 210f

* poly resistor check
* clkin's bias resistor alone on 1 uA, to show that res_high_po makes its thermal noise here
xresistor resistor_top 0 0 sky130_fd_pr__res_high_po w=0.35 l=20.5
iresistor 0 resistor_top 1u

.control
* resistor voltage on 1 uA, and its noise density at 1 MHz
op
echo "resistor_v = $&op1.resistor_top" > noise.txt
noise v(resistor_top) vckp dec 1 1meg 10meg
setplot noise1
let density = onoise_spectrum[0]
echo "resistor_noise_density = $&density" >> noise.txt

* CK-CKB noise integrated from 1 MHz to 10 GHz
* Below 1 MHz the noise moves a clock edge and the data it launched together, and clkin's
* bandwidth ends well under 10 GHz.
noise v(ck, ckb) vckp dec 20 1meg 10g
echo "ck_noise_rms = $&onoise_total" >> noise.txt
.endc
.end
