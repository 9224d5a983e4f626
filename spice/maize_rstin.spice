* maize_rstin: RST pin to CML, retimed on CK, held one clock longer
.subckt maize_rstin VDD VSS RST CK CKB RSP RSN VBN RSW RSWB

* input threshold
* 0.7*VDD keeps the pair's tail above 0.3 V while RST is low; ten 10 kohm units, 16 uA at 1.62 V
XRV1 VDD v1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.78
XRV2 v1 v2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.78
XRV3 v2 vref VSS sky130_fd_pr__res_high_po w=0.35 l=9.78
XRV4 vref v4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.78
XRV5 v4 v5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.78
XRV6 v5 v6 VSS sky130_fd_pr__res_high_po w=0.35 l=9.78
XRV7 v6 v7 VSS sky130_fd_pr__res_high_po w=0.35 l=9.78
XRV8 v7 v8 VSS sky130_fd_pr__res_high_po w=0.35 l=9.78
XRV9 v8 v9 VSS sky130_fd_pr__res_high_po w=0.35 l=9.78
XRV10 v9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.78

* CMOS-to-CML pair
XI VDD VSS RST vref rp rn VBN RSWB maize_rstin_input

* retiming flip-flop, then one more clock
XM1 VDD VSS rp rn CKB CK m1p m1n VBN RSW RSWB maize_rstin_latch
XS1 VDD VSS m1p m1n CK CKB f1p f1n VBN RSW RSWB maize_rstin_latch
XM2 VDD VSS f1p f1n CKB CK m2p m2n VBN RSW RSWB maize_rstin_latch
XS2 VDD VSS m2p m2n CK CKB f2p f2n VBN RSW RSWB maize_rstin_latch

* OR of the two, as a latch with a set pair
* f1 is read in the slave phase and f2 forces the output high through the set pair, as in stage 3's
* master. The OR stays differential and single-level, so RSP-RSN keeps its full swing through each
* clock edge while RST is held, and changes at the same edge as f1 and f2.
* On its 6.3 kohm loads RSP-RSN falls slowly after the release. It crosses zero 490 ps after the CK
* edge at tt, 500 Mchip/s, and at ss_cold, 500 Mchip/s, it is at -0.20 V half a period after the
* edge, when stage 3's master starts to read (-0.16 V with a second W=8 pair on RSP/RSN). Check it
* again when a load is added.
XR VDD VSS f1p f1n CK CKB f2p f2n RSP RSN VBN RSW RSWB maize_rstin_or
.ends maize_rstin

* Every stage below runs at a fifth of the register latch's tail on loads five times larger, so
* the swing stays 0.2*VDD for a pin that works only at reset. Pairs are a fifth as wide, which keeps
* their current density, Vgs and the tail's Vds those of the replica, so the two tail fingers carry
* a fifth of its current. rstin draws 406 uA at tt, 500 Mchip/s.

.subckt maize_rstin_input VDD VSS RST VREF RP RN VBN RSWB

* tail
* two fingers of the replica's geometry, about 52 uA at tt, 500 Mchip/s
XMT tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pair
* RST swings rail to rail; 52 uA/um switched, the latch pairs' density
XMI1 RN RST tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 RP VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads
* 6.29 and 19.07 kohm at tt, five times R0 and 3R0
* The 0.69 um stripes track the replica's 1.41 um loads within 0.4% at the high and low res corners.
XRP3 VDD pm VSS sky130_fd_pr__res_high_po_0p69 l=38
XRP1 pm RP VSS sky130_fd_pr__res_high_po_0p69 l=12
XRN3 VDD nm VSS sky130_fd_pr__res_high_po_0p69 l=38
XRN1 nm RN VSS sky130_fd_pr__res_high_po_0p69 l=12
* a fifth of the latch's switch, so Ron stays near a tenth of R
XMLP pm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN nm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends maize_rstin_input

.subckt maize_rstin_latch VDD VSS DP DN CK CKB QP QN VBN RSW RSWB

* tail
XMT tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clock pair
* W*L=0.3 um2, about 11 mV sigma against the 70 mV skew
XMCK sr CK sk VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCKB sh CKB tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* skew resistor in the read-side clock source
* 2.71 kohm, and 8.22 kohm shorted at 500 Mchip/s: five times R_s, for the latch's 70 mV at balance
XRS1 sk sm VSS sky130_fd_pr__res_high_po_0p69 l=4.7
XRS3 sm tail VSS sky130_fd_pr__res_high_po_0p69 l=15.93
XMSW sm RSW tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate resistors
* 64.4 kohm, five times the latch's on a fifth of its gate, so the data-path delay is the latch's
XRGP DP dpg VSS sky130_fd_pr__res_high_po_0p35 l=57.7
XRGN DN dng VSS sky130_fd_pr__res_high_po_0p35 l=57.7

* read pair
* W*L=0.15 um2, about 16 mV sigma against a 0.36 V swing
XMR1 QN dpg sr VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 QP dng sr VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold pair
XMH1 QN QP sh VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2 QP QN sh VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads
XRP3 VDD pm VSS sky130_fd_pr__res_high_po_0p69 l=38
XRP1 pm QP VSS sky130_fd_pr__res_high_po_0p69 l=12
XRN3 VDD nm VSS sky130_fd_pr__res_high_po_0p69 l=38
XRN1 nm QN VSS sky130_fd_pr__res_high_po_0p69 l=12
XMLP pm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN nm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends maize_rstin_latch

.subckt maize_rstin_or VDD VSS DP DN CK CKB SP SN QP QN VBN RSW RSWB
XL VDD VSS DP DN CK CKB QP QN VBN RSW RSWB maize_rstin_latch

* set pair
* 1.5 times the latch's tail, so SP wins over the read or hold pair by half a swing in either phase
* The idle side dumps into VDD. While f1 and f2 are both high, RSN carries 2.5 tails and sits near
* VDD-0.9 V, which stage 3's reset pair takes without harm.
XMS1 QN SP ss VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMS2 VDD SN ss VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMST ss VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends maize_rstin_or
