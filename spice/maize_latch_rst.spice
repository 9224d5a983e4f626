* maize_latch_rst: stage-3 master, maize_latch with a reset pair that forces Q = 1
.subckt maize_latch_rst VDD VSS DP DN CK CKB RSP RSN QP QN VBN RSW RSWB
XL VDD VSS DP DN CK CKB QP QN VBN RSW RSWB maize_latch

* reset pair, two fingers a side
* 1.5 times the latch tail, so RSP wins over the read or hold pair by half a swing in either phase;
* the idle side dumps into VDD, so the outputs see nothing while RSP is low
XMRS1A QN RSP rs VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMRS1B QN RSP rs VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMRS2A VDD RSN rs VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMRS2B VDD RSN rs VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMRT rs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=15 ad=1.6 as=1.6 pd=5.97 ps=5.97

* QP's copy of XMRS1's shared drain strip, so both outputs carry the same junction and overlap;
* the gate on VSS holds it off, and its sources sit on VDD
XMRBA QP VSS VDD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.2 as=2.4 pd=4.6 ps=9.2
XMRBB QP VSS VDD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.2 as=2.4 pd=4.6 ps=9.2
.ends maize_latch_rst
