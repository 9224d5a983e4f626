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
* the latch's tail and loads, so the output sits at latch levels
XMI1 rn RST is VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMI2 rp vref is VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIT is VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRIP3 VDD ipm VSS sky130_fd_pr__res_high_po w=1.41 l=15.45
XRIP1 ipm rp VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XRIN3 VDD inm VSS sky130_fd_pr__res_high_po w=1.41 l=15.45
XRIN1 inm rn VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XMIP ipm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMIN inm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* retiming flip-flop, then one more clock
XM1 VDD VSS rp rn CKB CK m1p m1n VBN RSW RSWB maize_latch
XS1 VDD VSS m1p m1n CK CKB f1p f1n VBN RSW RSWB maize_latch
XM2 VDD VSS f1p f1n CKB CK m2p m2n VBN RSW RSWB maize_latch
XS2 VDD VSS m2p m2n CK CKB f2p f2n VBN RSW RSWB maize_latch

* OR of the two, as a latch with a set pair
* f1 is read in the slave phase and f2 forces the output high through the set pair, as in stage 3's
* master. The OR stays differential and single-level, so RSP-RSN keeps its full swing through each
* clock edge while RST is held, and changes at the same edge as f1 and f2.
XR VDD VSS f1p f1n CK CKB f2p f2n RSP RSN VBN RSW RSWB maize_latch_rst
.ends maize_rstin
