* MAIZE Gilbert-cell biphase modulator

.subckt maize_mod VDD VSS PNP PNN LOP LON RFP RFN VBM VBL

* loads, 190 ohm a side as four 760 ohm segments
* 1.8 mA drops 0.34 V and leaves the upper quad 0.3 V from triode at ss_cold
XRLP1 VDD RFP VSS sky130_fd_pr__res_high_po w=1.41 l=2.09
XRLP2 VDD RFP VSS sky130_fd_pr__res_high_po w=1.41 l=2.09
XRLP3 VDD RFP VSS sky130_fd_pr__res_high_po w=1.41 l=2.09
XRLP4 VDD RFP VSS sky130_fd_pr__res_high_po w=1.41 l=2.09
XRLN1 VDD RFN VSS sky130_fd_pr__res_high_po w=1.41 l=2.09
XRLN2 VDD RFN VSS sky130_fd_pr__res_high_po w=1.41 l=2.09
XRLN3 VDD RFN VSS sky130_fd_pr__res_high_po w=1.41 l=2.09
XRLN4 VDD RFN VSS sky130_fd_pr__res_high_po w=1.41 l=2.09

* upper quad, 1.8 mA a side at 0.12 V overdrive (ss_cold, Vsb 0.75 V)
* The 0.4 V code swing then leaves the off device below 1e-5 of the current.
* Each device is its own instance so that each draws its own mismatch.
XU1 RFP PNP XP VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
XU2 RFN PNN XP VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
XU3 RFN PNP XN VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
XU4 RFP PNN XN VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

* lower pair, 1.8 mA a side at 0.11 V overdrive (ss_cold), 1.4 mV offset sigma
* We keep it this narrow on purpose. A wider pair sits deeper in switching
* at 200 mV of carrier and sends more 4.9 GHz ripple back onto PNP/PNN.
XL1 XP GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XL2 XN GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

* carrier coupling, 1 pF passes 0.88 of the carrier to the gates
XCP GP LOP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCN GN LON sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* gate bias from VBL, 2.6k
XRBP VBL GP VSS sky130_fd_pr__res_high_po w=0.69 l=4.5
XRBN VBL GN VSS sky130_fd_pr__res_high_po w=0.69 l=4.5

* tail, 80 fingers of the VBM diode's finger, 1:20
* 3.61 mA at tt (currents bench), not the 4.0 mA of the ratio, because the diode sits at 0.81 V of
* Vds and the tail at 0.28 to 0.33 V; vdsat 0.13 V against 0.27 V of Vds at ss_cold
XT TAIL VBM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=80

.ends maize_mod
