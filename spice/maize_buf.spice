* MAIZE code buffer

.subckt maize_buf VDD VSS AP AN YP YN VBN RSWB

* loads, R + 3R of one 257 ohm unit
* With the switch on, R comes to 281 ohm, 0.51 V a side at the tail's 1.81 mA at tt (currents
* bench), about 1.4 times the latch swing; the tail is 64 latch-tail fingers at a higher Vds than a
* latch tail's, so it carries 1.81 mA rather than 6.4 times 0.25 mA.
XRAP YP MP VSS sky130_fd_pr__res_high_po w=2.85 l=1
XRBP1 MP MP1 VSS sky130_fd_pr__res_high_po w=2.85 l=1
XRBP2 MP1 MP2 VSS sky130_fd_pr__res_high_po w=2.85 l=1
XRBP3 MP2 VDD VSS sky130_fd_pr__res_high_po w=2.85 l=1
XRAN YN MN VSS sky130_fd_pr__res_high_po w=2.85 l=1
XRBN1 MN MN1 VSS sky130_fd_pr__res_high_po w=2.85 l=1
XRBN2 MN1 MN2 VSS sky130_fd_pr__res_high_po w=2.85 l=1
XRBN3 MN2 VDD VSS sky130_fd_pr__res_high_po w=2.85 l=1

* 3R shorts, 25 ohm at ss_cold, a tenth of R
XSP MP RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=15
XSN MN RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=15

* first stage at latch level
* A latch-sized stage between Q10 and the wide pair below. Q10 then carries one W=10 pair, so the
* last slave settles inside its read phase, and two limiting stages keep its read-side dip off
* PNP-PNN (6.5% of the swing with the wide pair on Q10 at ff, 85 C, 1.62 V).
XPP BN AP BS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPN BP AN BS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* a latch tail, 285 uA at tt and 500 Mchip/s (currents bench)
XPT BS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the latch's loads and rate switches, so the first stage swings as a latch does
XPRP3 VDD BPM VSS sky130_fd_pr__res_high_po w=1.41 l=15.45
XPRP1 BPM BP VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XPRN3 VDD BNM VSS sky130_fd_pr__res_high_po w=1.41 l=15.45
XPRN1 BNM BN VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XPSP BPM RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPSN BNM RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output pair, 1.81 mA at tt, 0.15 V overdrive so the latch swing switches it fully
* 26 to 47 fF on each input, the most at balance
XIP YN BP CS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XIN YP BN CS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* carrier ripple filter, 60 fF
* The upper quad couples a 4.9 GHz ripple from its common sources back onto
* its gates, more on the side that is on. This cap holds it under 2% of the
* swing for about 0.05 chip of settling at 500 Mchip/s.
XCF YP YN sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* tail, 64 latch-tail fingers from VBN, 1.81 mA at tt and 500 Mchip/s, 0.52 mA at 125 (currents bench)
XT CS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64

.ends maize_buf
