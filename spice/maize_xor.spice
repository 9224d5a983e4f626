* maize_xor: two-level CML XOR, Y = A xor B
.subckt maize_xor VDD VSS AP AN BP BN YP YN VBN RSWB

* lower pair
* B drives the gates at latch level with no shift. The on device sits in triode as a switch and the
* tail keeps about 0.6 V at ss_cold; the off device's gate is a whole swing under the tail's level.
* W=10 is enough for a switch at 0.25 mA and keeps the load on stage 3 near one read pair.
XML1 l1 BP tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XML2 l2 BN tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* upper pairs
* the latch's read pair: same swing, same 0.82 V common source at ss_cold
XMU1 YP AP l1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMU2 YN AN l1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMU3 YN AP l2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMU4 YP AN l2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* loads
* the latch's loads, so the XOR swing tracks the latch swing
XRP3 VDD pm VSS sky130_fd_pr__res_high_po_1p41 l=15.45
XRP1 pm YP VSS sky130_fd_pr__res_high_po_1p41 l=4.35
XRN3 VDD nm VSS sky130_fd_pr__res_high_po_1p41 l=15.45
XRN1 nm YN VSS sky130_fd_pr__res_high_po_1p41 l=4.35
XMLP pm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLN nm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends maize_xor
