* maize_latch: skewed-threshold CML latch, transparent while CK is high
.subckt maize_latch VDD VSS DP DN CK CKB QP QN VBN RSW RSWB

* One line a drawn finger, with its own junction share. Matched fingers are separate instances,
* because copies made with m= share one mismatch draw.

* tail
* 250 uA at tt and 500 Mchip/s, 70 uA at 125 (currents bench, the replica's tail); 5 uA/um at L=0.5
* keeps Vdsat near 0.12 V at ss_cold; the replica's fingers
XMT tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=10 ad=1.5 as=1.8 pd=5.6 ps=6.72

* clock pair, two fingers a side
* lvt, L=0.15 has the lowest Vgs at 25 uA/um; W*L=1.5 um2 a side for 4.5 mV sigma against the 70 mV skew
XMCK1A sr CK sk VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=3 as=1.5 pd=11.2 ps=5.6
XMCK1B sr CK sk VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=3 as=1.5 pd=11.2 ps=5.6
XMCK2A sh CKB tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.5 as=3 pd=5.6 ps=11.2
XMCK2B sh CKB tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.5 as=3 pd=5.6 ps=11.2

* skew resistor in the read-side clock source
* R_s = 0.55 kohm, I*R_s/2 near 70 mV at clock balance; 3R_s shorted at 500 Mchip/s, so the drop holds at 125
XRS1 sk sm VSS sky130_fd_pr__res_high_po_2p85 l=3.6
XRS3 sm tail VSS sky130_fd_pr__res_high_po_2p85 l=13.32
* Ron about 55 ohm at Vgs 1.4 V, small against 1.7 kohm
XMSW sm RSW tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=6 as=6 pd=21.2 ps=21.2

* gate resistors, data-path delay, two series stripes each
* About 12 kohm against the read gate delays D, so the latch before has closed when D crosses: the
* least race margin at 500 Mchip/s is 63 ps at ff_cold and 81 ps at ss_cold, against 44 and 55 ps
* with 6 kohm. The clock edges stay as they are, and the 0.5 ns of setup slack pays for it.
XRGPA DP dpm VSS sky130_fd_pr__res_high_po_0p35 l=5.55
XRGPB dpm dpg VSS sky130_fd_pr__res_high_po_0p35 l=5.55
XRGNA DN dnm VSS sky130_fd_pr__res_high_po_0p35 l=5.55
XRGNB dnm dng VSS sky130_fd_pr__res_high_po_0p35 l=5.55

* read pair, two fingers a side
* W*L=0.75 um2 a side, 7 mV sigma; Vov near 0.1 V at 0.25 mA keeps the source at 0.82 V at ss_cold
XMR1A QN dpg sr VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=1.5 as=0.75 pd=6.2 ps=3.1
XMR1B QN dpg sr VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=1.5 as=0.75 pd=6.2 ps=3.1
XMR2A QP dng sr VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.75 as=0.75 pd=3.1 ps=3.1
XMR2B QP dng sr VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.75 as=0.75 pd=3.1 ps=3.1

* hold pair, two fingers a side
* QP ends the hold island where QN ends the read island, so both outputs carry the same diffusion
XMH1A QN QP sh VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.75 as=0.75 pd=3.1 ps=3.1
XMH1B QN QP sh VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.75 as=0.75 pd=3.1 ps=3.1
XMH2A QP QN sh VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=1.5 as=0.75 pd=6.2 ps=3.1
XMH2B QP QN sh VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=1.5 as=0.75 pd=6.2 ps=3.1

* loads
* R0 = 1.28 kohm with the switch in series, 0.36 V at tt and 500 Mchip/s; RSWB high at 125 adds 3R0
XRP3 VDD pm VSS sky130_fd_pr__res_high_po_1p41 l=15.45
XRP1 pm QP VSS sky130_fd_pr__res_high_po_1p41 l=4.35
XRN3 VDD nm VSS sky130_fd_pr__res_high_po_1p41 l=15.45
XRN1 nm QN VSS sky130_fd_pr__res_high_po_1p41 l=4.35
* Ron near 150 ohm at ss_cold, a tenth of R0, stays in series at 500 Mchip/s, so the tails' rate
* ratio is 3.56 at tt rather than 4
XMLP pm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=12 as=6 pd=41.2 ps=20.6
XMLN nm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=12 as=6 pd=41.2 ps=20.6
.ends maize_latch
