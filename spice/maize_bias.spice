* maize_bias: reference mirrors, RATE buffers and the replica-bias loop for VBN
* VBR is the replica tail gate, tied to VBN outside.
.subckt maize_bias VDD VSS IREF RATE VCKH VBN VBM VBL RSW RSWB VBR

* reference
* L=1 for mirror accuracy at 5 uA/um
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror gate line filtered near 2 MHz, to keep pin noise off the mirrors
XRREF1 IREF reference_filter VSS sky130_fd_pr__res_high_po w=0.69 l=42
XRREF2 reference_filter vbi VSS sky130_fd_pr__res_high_po w=0.69 l=42
XCREF vbi VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* modulator bias (VBM, VBL)
* pfet mirror, 50 uA sunk by a copy of the IREF diode
* The pfets run at 0.14 V overdrive, because their |Vt| reaches 1.15 V at
* ss_cold and a narrower diode would push the sink into triode.
XMODSINK mod_pgate vbi VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMODPDIODE mod_pgate mod_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4

* VBM, four tail fingers at 50 uA each, 1:20 to the modulator's 80 fingers; the modulator tail
* carries 3.61 mA at tt (currents bench), since it sits at a lower Vds than these diodes
* Four separate fingers average their mismatch, so the tail current spreads about 2.5% a sample.
XVBMSOURCE VBM mod_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
XVBMDIODE1 VBM VBM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVBMDIODE2 VBM VBM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVBMDIODE3 VBM VBM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVBMDIODE4 VBM VBM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* VBL, a lower-pair copy at its 20 uA/um standing on 0.25 V
* The resistor drop sets the modulator tail's Vds.
XVBLSOURCE VBL mod_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
XVBLCOPY VBL VBL vbl_foot VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XVBLFOOT vbl_foot VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10

* rate buffers
* RSW and RSWB each drive about 1.5 pF of switch gates and wire; edges near 3 ns at ss_cold
XMA1 rate_bar RATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2 rate_bar RATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 RSW rate_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 RSW rate_bar VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1 rate_buffered rate_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 rate_buffered rate_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 RSWB rate_buffered VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 RSWB rate_buffered VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica half-latch
* a latch's read side at full tail current, finger for finger as the drawn latch
XMRT replica_tail VBR VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRC1 replica_read VCKH replica_skew VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRC2 replica_read VCKH replica_skew VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRRS1 replica_skew skew1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.6
XRRS3 skew1 replica_tail VSS sky130_fd_pr__res_high_po w=2.85 l=13.32
XMRS skew1 RSW replica_tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The kit's models are binned by width: splitting the clock and read devices moved the swing 0.25% at ff_cold.
XMRR1 replica_out VDD replica_read VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMRR2 replica_out VDD replica_read VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRRL3 VDD load3 VSS sky130_fd_pr__res_high_po w=1.41 l=15.45
XRRL1 load3 replica_out VSS sky130_fd_pr__res_high_po w=1.41 l=4.35
XMRL load3 RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* swing reference, VDD*(1-alpha) with alpha = 0.2
* five equal units hold the ratio over process and temperature; about 8 uA at 1.62 V
XRD1 VDD reference VSS sky130_fd_pr__res_high_po w=0.69 l=84
XRD2 reference divider2 VSS sky130_fd_pr__res_high_po w=0.69 l=84
XRD3 divider2 divider3 VSS sky130_fd_pr__res_high_po w=0.69 l=84
XRD4 divider3 divider4 VSS sky130_fd_pr__res_high_po w=0.69 l=84
XRD5 divider4 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=84

* error amplifier
* tail 1/10 of IREF, 3 to 4 uA after the narrow-width loss
XMOT ota_source vbi VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* regular Vt keeps the common source low enough for the loads below; W*L=8 um2 for 2 mV sigma
XMIP ota_mirror reference ota_source VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN ota_out replica_out ota_source VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L=0.25 at 0.06 uA/um gives a gain of 25 to 29 at the four corners, against 13.5 to 24 at L=0.18.
* The pfet threshold climbs fast with L: the mirror sits at 0.672 V at ss_cold, 0.17 V over the pair's
* source, where L=0.5 left 0.07 V and the pair in triode.
XMPM ota_mirror ota_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.25 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMPO ota_out ota_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.25 ad=8.12 as=8.12 pd=56.58 ps=56.58
* 4.9 pF in all, split between the rails so the OTA output comes up near half the supply and the
* loop starts close to its final point. The resistor puts a zero near 7 MHz against the VBN pole,
* which buys the phase margin back with 60% of the capacitor area that 8 pF took.
XRZ ota_out compensation VSS sky130_fd_pr__res_high_po w=1.41 l=20
XCCP compensation VDD sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCCN compensation VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* VBN generator
* same L and density as the OTA mirror, so the OTA output rests on the mirror's level
* Three quarters of the fingers are switched off at 125 Mchip/s, where VBN carries a quarter of the
* current. The density, and with it the OTA output, then stays put at both rates, so the pair sees no
* systematic offset from the rate change.
XMPS VBN ota_out VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.25 m=7 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMPSR VBN ota_out source_switched VDD sky130_fd_pr__pfet_01v8 w=28 l=0.25 m=21 ad=8.12 as=8.12 pd=56.58 ps=56.58
* about 38 uA at 500 Mchip/s, a few mV across it at ss_cold
XMPSW source_switched RSWB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* one fifth of a latch tail, same fingers
XMND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends maize_bias
