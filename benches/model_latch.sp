MAIZE model block: toggling flip-flop on the real bias and clock input, for margin and swing

* parameters
.param rate={chip_rate}
.param per={1u/rate}
.param tstep={per/100}
* clkin's delay, so the release falls half a period ahead of an internal CK rising edge
.param dclk={50p*1000/rate}
.param trel={14.5*per+dclk}
.param trise={trel-10*per}
.param tedge=100p
* margins are read from 60 to 100 ns, inside the chip bench's 64-chip record (30 to 165 ns)
.param tstart=60n
.param tstop=100n

* supply and bias, replica loop closed
vdd vdd 0 {vdd}
iiref vdd iref 50u
riref vdd iref 1meg
vrate rate_source 0 {rate > 250 ? vdd : 0}
rrate rate_source rate 1k
xbias vdd 0 iref rate vckh vbn vbm vbl rsw rswb vbn maize_bias
cwire_vbn vbn 0 80f
cwire_rsw rsw 0 80f
cwire_rswb rswb 0 80f
cwire_vbm vbm 0 20f
cwire_vbl vbl 0 20f
cwire_vckh vckh 0 20f

* clock, 600 mVppd sine at VDD-0.3 V, 50 ohm a side
vckp ckp_source 0 sin({vdd-0.3} 0.15 {rate*1meg} 0)
vckn ckn_source 0 sin({vdd-0.3} -0.15 {rate*1meg} 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xclk vdd 0 ckp ckn ck ckb vbn rsw rswb vckh maize_clkin

* reset input, RST held for ten periods as in the chip bench, then released
vrst rst_source 0 pwl(0 0 {trise-tedge/2} 0 {trise+tedge/2} {vdd} {trel-tedge/2} {vdd} {trel+tedge/2} 0)
rrst rst_source rst 200
xrst vdd 0 rst ck ckb rsp rsn vbn rsw rswb maize_rstin
cwire_rsp rsp 0 20f
cwire_rsn rsn 0 20f

* flip-flops under test
* A toggling flip-flop whose master is stage 3's, with the reset pair on rstin's output, then a
* plain master and slave reading it, as stage 4 reads stage 3, and one more master as their load.
xm vdd 0 sqn sqp ckb ck rsp rsn mp mn vbn rsw rswb maize_latch_rst
xs vdd 0 mp mn ck ckb sqp sqn vbn rsw rswb maize_latch
xnm vdd 0 sqp sqn ckb ck nmp nmn vbn rsw rswb maize_latch
xns vdd 0 nmp nmn ck ckb nsp nsn vbn rsw rswb maize_latch
xload vdd 0 nsp nsn ckb ck loadp loadn vbn rsw rswb maize_latch

* rest of the IP on VBN, CK, CKB, RSW and RSWB, lumped
* The register's 20 latches and rstin's 5, less the 10 drawn above, leave 15: 150 tail fingers under
* one clock device of W=10 on each of CK and CKB a latch, drains on VDD, so the tails sit at a latch
* tail's level and clkin drives every clock gate. The XOR adds 10 tail fingers under its lower pair.
xtails held_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=150 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcks vdd ck held_tail 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xckbs vdd ckb held_tail 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsws held_tail rsw held_tail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgatetails gate_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgates vdd vdd gate_tail 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrswbs vdd rswb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 m=32 ad=5.8 as=5.8 pd=40.58 ps=40.58

* estimated wire loads: the register's spine and the runs outside it, neighbouring latches on data
cwire_ck ck 0 210f
cwire_ckb ckb 0 210f
cwire_mp mp 0 6f
cwire_mn mn 0 6f
cwire_sqp sqp 0 12f
cwire_sqn sqn 0 12f
cwire_nmp nmp 0 6f
cwire_nmn nmn 0 6f
cwire_nsp nsp 0 12f
cwire_nsn nsn 0 12f
cwire_loadp loadp 0 6f
cwire_loadn loadn 0 6f

* start every latch from a defined state
* The clock starts at its crossing, where a toggling flip-flop has a balanced solution that the
* operating point would otherwise find.
.ic v(mp)={vdd} v(mn)={0.8*vdd} v(sqp)={vdd} v(sqn)={0.8*vdd} v(nmp)={0.8*vdd} v(nmn)={vdd}
+ v(nsp)={0.8*vdd} v(nsn)={vdd} v(loadp)={vdd} v(loadn)={0.8*vdd}
+ v(xrst.m1p)={0.8*vdd} v(xrst.m1n)={vdd} v(xrst.f1p)={0.8*vdd} v(xrst.f1n)={vdd}
+ v(xrst.m2p)={0.8*vdd} v(xrst.m2n)={vdd} v(xrst.f2p)={0.8*vdd} v(xrst.f2n)={vdd}
+ v(rsp)={0.8*vdd} v(rsn)={vdd}

.save v(ck) v(ckb) v(rsp) v(rsn) v(vbn) v(vckh) v(xbias.replica_tail) v(xbias.ota_out)
+ v(xm.xl.sk) v(xm.xl.tail) v(xm.xl.dpg) v(xm.xl.dng) v(mp) v(mn)
+ v(xs.sk) v(xs.tail) v(xs.dpg) v(xs.dng) v(sqp) v(sqn)
+ v(xnm.sk) v(xnm.tail) v(xnm.dpg) v(xnm.dng) v(nmp) v(nmn)
+ v(xns.sk) v(xns.tail) v(xns.dpg) v(xns.dng) v(nsp) v(nsn)
+ @m.xbias.xmrt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbias.xmin.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmin.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbias.xmps.msky130_fd_pr__pfet_01v8[gm] @m.xbias.xmps.msky130_fd_pr__pfet_01v8[gds]
+ @m.xbias.xmpsr.msky130_fd_pr__pfet_01v8[gm] @m.xbias.xmpsr.msky130_fd_pr__pfet_01v8[gds]
+ @m.xbias.xmnd.msky130_fd_pr__nfet_01v8[gm] @m.xbias.xmnd.msky130_fd_pr__nfet_01v8[gds]
+ @m.xbias.xmrt.msky130_fd_pr__nfet_01v8[id] @m.xm.xmrt.msky130_fd_pr__nfet_01v8[id]
+ @m.xm.xmrs2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xclk.xmrt.msky130_fd_pr__nfet_01v8[id] @m.xclk.xmrt.msky130_fd_pr__nfet_01v8[vds]
+ @m.xclk.xmrt.msky130_fd_pr__nfet_01v8[vdsat] @m.xclk.xmrm.msky130_fd_pr__pfet_01v8[id]
+ @m.xclk.xmrd.msky130_fd_pr__pfet_01v8[vgs] @m.xclk.xmrd.msky130_fd_pr__pfet_01v8[gm]
+ v(xclk.vckm) @m.xclk.xmrc.msky130_fd_pr__nfet_01v8_lvt[vgs]
+ @m.xclk.xmrc.msky130_fd_pr__nfet_01v8_lvt[gm]
.option klu
.csparam tstop={tstop}
.tran {tstep} {tstop} {tstart} {tstep}

.control
run
print tstop > latch.stop
* resampled on the time step, since the raw record may repeat its last time point
linearize

* read-side drops across R_skew, gated inputs and outputs
let reset_master_read = v(xm.xl.sk) - v(xm.xl.tail)
let reset_master_gate = v(xm.xl.dpg) - v(xm.xl.dng)
let reset_master_out = v(mp) - v(mn)
let reset_slave_read = v(xs.sk) - v(xs.tail)
let reset_slave_gate = v(xs.dpg) - v(xs.dng)
let reset_slave_out = v(sqp) - v(sqn)
let master_read = v(xnm.sk) - v(xnm.tail)
let master_gate = v(xnm.dpg) - v(xnm.dng)
let master_out = v(nmp) - v(nmn)
let slave_read = v(xns.sk) - v(xns.tail)
let slave_gate = v(xns.dpg) - v(xns.dng)
let slave_out = v(nsp) - v(nsn)

* clock, reset, bias and levels
let ck = v(ck)
let ckb = v(ckb)
let reset = v(rsp) - v(rsn)
let slave_common = (v(nsp) + v(nsn)) / 2
let slave_tail = v(xns.tail)
let vbn = v(vbn)
let vckh = v(vckh)
let replica_tail = v(xbias.replica_tail)
let ota_out = v(xbias.ota_out)

* bias and reset pair operating point, averaged over the record
* The replica tail against its saturation voltage, the OTA's input device against its own, the
* small-signal gain from the OTA output to VBN (both source devices, the rate-switched one on at
* 500 Mchip/s), and the idle reset pair's current and switching voltage.
let replica_vdsat = mean(@m.xbias.xmrt.msky130_fd_pr__nfet_01v8[vdsat])
let ota_input_vds = mean(@m.xbias.xmin.msky130_fd_pr__nfet_01v8[vds])
let ota_input_vdsat = mean(@m.xbias.xmin.msky130_fd_pr__nfet_01v8[vdsat])
let vbn_source_gm = mean(@m.xbias.xmps.msky130_fd_pr__pfet_01v8[gm])
+ + mean(@m.xbias.xmpsr.msky130_fd_pr__pfet_01v8[gm])
let vbn_source_gds = mean(@m.xbias.xmps.msky130_fd_pr__pfet_01v8[gds])
+ + mean(@m.xbias.xmpsr.msky130_fd_pr__pfet_01v8[gds])
let vbn_diode_gm = mean(@m.xbias.xmnd.msky130_fd_pr__nfet_01v8[gm])
let vbn_diode_gds = mean(@m.xbias.xmnd.msky130_fd_pr__nfet_01v8[gds])
let reset_tail_ratio = mean(@m.xm.xmrt.msky130_fd_pr__nfet_01v8[id])
+ / mean(@m.xbias.xmrt.msky130_fd_pr__nfet_01v8[id])
let reset_vdsat = mean(@m.xm.xmrs2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])

* clkin's clock-level replica: the VBN source, the pfet diode above it, the mirror into VCKH
* and the nfet diode at the foot of the VCKH chain
let level_source_current = mean(@m.xclk.xmrt.msky130_fd_pr__nfet_01v8[id])
let level_source_vds = mean(@m.xclk.xmrt.msky130_fd_pr__nfet_01v8[vds])
let level_source_vdsat = mean(@m.xclk.xmrt.msky130_fd_pr__nfet_01v8[vdsat])
let level_mirror_current = abs(mean(@m.xclk.xmrm.msky130_fd_pr__pfet_01v8[id]))
let level_diode_vsg = abs(mean(@m.xclk.xmrd.msky130_fd_pr__pfet_01v8[vgs]))
let level_diode_gm = mean(@m.xclk.xmrd.msky130_fd_pr__pfet_01v8[gm])
let level_clamp_vgs = mean(@m.xclk.xmrc.msky130_fd_pr__nfet_01v8_lvt[vgs])
let level_clamp_gm = mean(@m.xclk.xmrc.msky130_fd_pr__nfet_01v8_lvt[gm])
let level_middle_v = mean(v(xclk.vckm))
echo "replica_vdsat = $&replica_vdsat" > latch_op.txt
echo "ota_input_vds = $&ota_input_vds" >> latch_op.txt
echo "ota_input_vdsat = $&ota_input_vdsat" >> latch_op.txt
echo "vbn_source_gm = $&vbn_source_gm" >> latch_op.txt
echo "vbn_source_gds = $&vbn_source_gds" >> latch_op.txt
echo "vbn_diode_gm = $&vbn_diode_gm" >> latch_op.txt
echo "vbn_diode_gds = $&vbn_diode_gds" >> latch_op.txt
echo "reset_tail_ratio = $&reset_tail_ratio" >> latch_op.txt
echo "reset_vdsat = $&reset_vdsat" >> latch_op.txt
echo "level_source_current = $&level_source_current" >> latch_op.txt
echo "level_source_vds = $&level_source_vds" >> latch_op.txt
echo "level_source_vdsat = $&level_source_vdsat" >> latch_op.txt
echo "level_mirror_current = $&level_mirror_current" >> latch_op.txt
echo "level_diode_vsg = $&level_diode_vsg" >> latch_op.txt
echo "level_diode_gm = $&level_diode_gm" >> latch_op.txt
echo "level_clamp_vgs = $&level_clamp_vgs" >> latch_op.txt
echo "level_clamp_gm = $&level_clamp_gm" >> latch_op.txt
echo "level_middle_v = $&level_middle_v" >> latch_op.txt

set wr_singlescale
set wr_vecnames
wrdata latch.dat ck ckb reset_master_read reset_master_gate reset_master_out reset_slave_read
+ reset_slave_gate reset_slave_out master_read master_gate master_out slave_read slave_gate slave_out
+ reset slave_common slave_tail vbn vckh replica_tail ota_out
.endc
.end
