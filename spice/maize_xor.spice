* maize_xor: two-level CML XOR, Y = A xor B
.subckt maize_xor VDD VSS AP AN BP BN YP YN VBN RSWB

* lower pair, two fingers a side
* B drives the gates at latch level with no shift. The on device sits in triode as a switch and the
* tail keeps about 0.6 V at ss_cold; the off device's gate is a whole swing under the tail's level.
* W=10 a side is enough for a switch at 0.25 mA and keeps the load on stage 3 near one read pair.
XML1A l1 BP tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.5 as=1.5 pd=5.6 ps=5.6
XML1B l1 BP tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.5 as=1.5 pd=5.6 ps=5.6
XML2A l2 BN tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.5 as=1.5 pd=5.6 ps=5.6
XML2B l2 BN tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.5 as=1.5 pd=5.6 ps=5.6
XMT tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=10 ad=1.5 as=1.8 pd=5.6 ps=6.72

* upper pairs, two fingers a side
* the latch's read pair: same swing, same 0.82 V common source at ss_cold
XMU1A YP AP l1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=1.5 as=0.75 pd=6.2 ps=3.1
XMU1B YP AP l1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=1.5 as=0.75 pd=6.2 ps=3.1
XMU2A YN AN l1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.75 as=0.75 pd=3.1 ps=3.1
XMU2B YN AN l1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.75 as=0.75 pd=3.1 ps=3.1
XMU3A YN AP l2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=1.5 as=0.75 pd=6.2 ps=3.1
XMU3B YN AP l2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=1.5 as=0.75 pd=6.2 ps=3.1
XMU4A YP AN l2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.75 as=0.75 pd=3.1 ps=3.1
XMU4B YP AN l2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.75 as=0.75 pd=3.1 ps=3.1

* loads
* the latch's loads, so the XOR swing tracks the latch swing
XRP3 VDD pm VSS sky130_fd_pr__res_high_po_1p41 l=15.45
XRP1 pm YP VSS sky130_fd_pr__res_high_po_1p41 l=4.35
XRN3 VDD nm VSS sky130_fd_pr__res_high_po_1p41 l=15.45
XRN1 nm YN VSS sky130_fd_pr__res_high_po_1p41 l=4.35
XMLP pm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=12 as=6 pd=41.2 ps=20.6
XMLN nm RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=12 as=6 pd=41.2 ps=20.6
.ends maize_xor
