* maize_clkin: two CML stages square the sine clock, followers drive it through MIM capacitors onto a replica-set level
.subckt maize_clkin VDD VSS CKP CKN CK CKB VBN RSW RSWB VCKH

* first stage
* lvt at 15 uA/um switches on the 300 mV peak input; inputs sit at VDD-0.3 V
XMA1 bn CKP as VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMA2 bp CKN as VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 24 latch-tail fingers, 0.67 mA at tt and 500 Mchip/s (currents bench)
XMAT as VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
* R = 0.83 kohm, 0.55 V a side at 0.67 mA; RSWB high at 125 Mchip/s adds 3R
XRBP3 VDD bpm VSS sky130_fd_pr__res_high_po w=2.85 l=20.67
XRBP1 bpm bp VSS sky130_fd_pr__res_high_po w=2.85 l=6.05
XRBN3 VDD bnm VSS sky130_fd_pr__res_high_po w=2.85 l=20.67
XRBN1 bnm bn VSS sky130_fd_pr__res_high_po w=2.85 l=6.05
XMSBP bpm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSBN bnm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second stage
* a second gain of about 3 turns the 0.9 V/ns sine slope into edges near 100 ps
XMB1 AN bp bs VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB2 AP bn bs VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBT bs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRAP3 VDD apm VSS sky130_fd_pr__res_high_po w=2.85 l=20.67
XRAP1 apm AP VSS sky130_fd_pr__res_high_po w=2.85 l=6.05
XRAN3 VDD anm VSS sky130_fd_pr__res_high_po w=2.85 l=20.67
XRAN1 anm AN VSS sky130_fd_pr__res_high_po w=2.85 l=6.05
XMSP apm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSN anm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* followers
* 0.82 mA at tt and 500 Mchip/s (currents bench) slews the clock net on the falling edge
XMFP VDD AP FP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFN VDD AN FN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFPS FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=30 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMFNS FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=30 ad=1.45 as=1.45 pd=10.58 ps=10.58

* coupling onto the clock level
* 1 pF against about 0.3 pF of clock gates keeps 77% of the swing; 20 kohm puts the corner at 8 MHz
XCCP FP CK sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCN FN CKB sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRBP vckm CK VSS sky130_fd_pr__res_high_po w=0.35 l=20.5
XRBN vckm CKB VSS sky130_fd_pr__res_high_po w=0.35 l=20.5

* clock level replica
* 1/20 of a latch: the clock device at the density of a clock pair at balance, on 16 kohm in place
* of the tail's 0.2 V; vckm is the clock's middle, VCKH sits half a clock swing above it
XMRT rb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMRD rb rb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRM VCKH rb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_H is sized for the clock's amplitude at CK under the drawn register's load (about 0.4 pF a net
* through the 1 pF coupling), not for half of stage two's swing: 15% shorter puts VCKH on CK high
XRH3 VCKH hm VSS sky130_fd_pr__res_high_po w=0.35 l=43.1
XRH1 hm vckm VSS sky130_fd_pr__res_high_po w=0.35 l=13.8
* the node sits near 1.3 V, where only a pfet switches
XMSH VCKH RSWB hm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRC vckm vckm rt VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT1 rt t1 VSS sky130_fd_pr__res_high_po w=0.35 l=16.25
XRT3 t1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50.7
XMST t1 RSW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* quiet the clock level against what the bias resistors couple back
XCM vckm VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends maize_clkin
