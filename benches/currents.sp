* MAIZE block currents at the operating point, clock pins at their common mode and RST held
.include spice/maize_lfsr.spice
.include spice/maize_top.spice

* parameters
.param rate_level = {chip_rate > 300 ? vdd : 0}

* supply and pins
Vdd VDD 0 {vdd}
Iref VDD IREF 50u
Rref VDD IREF 10meg
Vrate rate_source 0 {rate_level}
Rrate rate_source RATE 1k
Vrst rst_source 0 {vdd}
Rrst rst_source RST 200
Vckp ckp_source 0 {vdd - 0.3}
Vckn ckn_source 0 {vdd - 0.3}
Rckp ckp_source CKP 50
Rckn ckn_source CKN 50
Rlop LOP 0 50
Rlon LON 0 50

* load: 100 ohm differential, 200 fF a pad
Rload RFP RFN 100
Cpadp RFP 0 200f
Cpadn RFN 0 200f

XDUT VDD 0 IREF CKP CKN RST RATE LOP LON RFP RFN maize_top

* Device currents are read from the schematic blocks only; the register is simulated from its
* extraction, whose devices are renumbered, and its tails copy the replica's.
.control
op
let replica_tail_ua = 1e6 * @m.xdut.xbias.xmrt.msky130_fd_pr__nfet_01v8[id]
let modulator_tail_ma = 1e3 * @m.xdut.xmod.xt.msky130_fd_pr__nfet_01v8[id]
let buffer_tail_ma = 1e3 * @m.xdut.xbuf.xt.msky130_fd_pr__nfet_01v8[id]
let buffer_first_ua = 1e6 * @m.xdut.xbuf.xpt.msky130_fd_pr__nfet_01v8[id]
let follower_ma = 1e3 * @m.xdut.xclk.xmfps.msky130_fd_pr__nfet_01v8[id]
let clock_stage_ma = 1e3 * @m.xdut.xclk.xmat.msky130_fd_pr__nfet_01v8[id]
let supply_ma = -1e3 * i(vdd)
let vbm_v = v(xdut.vbm)
let modulator_tail_vds_v = v(xdut.xmod.tail)
print replica_tail_ua
print modulator_tail_ma
print buffer_tail_ma
print buffer_first_ua
print follower_ma
print clock_stage_ma
print supply_ma
print vbm_v
print modulator_tail_vds_v
.endc
.end
