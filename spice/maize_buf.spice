* MAIZE code buffer

.subckt maize_buf VDD VSS AP AN YP YN VBN RSWB

* loads, R + 3R of one 257 ohm unit
* With the switch on, R comes to 281 ohm, 0.45 V at 1.6 mA (1.25 times the
* latch swing, since the tail is 6.4 latch tails and R is 0.195 of R0).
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

* input pair, 1.6 mA at about 0.1 V overdrive
* W=80 switches fully on half the latch swing, so the last slave's dip when its read side opens does
* not reach PNP-PNN (6.5% of the swing with W=40 at ff, 85 C, 1.62 V; 3.7% with W=80). Its 50 to
* 90 fF on each input also softens that dip on Q10.
XIP YN AP CS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
XIN YP AN CS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

* carrier ripple filter, 60 fF
* The upper quad couples a 4.9 GHz ripple from its common sources back onto
* its gates, more on the side that is on. This cap holds it under 2% of the
* swing for about 0.05 chip of settling at 500 Mchip/s.
XCF YP YN sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* tail, 1.6 mA at 5 uA/um from VBN, in latch-tail fingers
XT CS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64

.ends maize_buf
