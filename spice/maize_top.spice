* maize_top: MAIZE code generator and biphase modulator
.subckt maize_top VDD VSS IREF CKP CKN RST RATE LOP LON RFP RFN
XBIAS VDD VSS IREF RATE VCKH VBN VBM VBL RSW RSWB VBN maize_bias
XCLK VDD VSS CKP CKN CK CKB VBN RSW RSWB VCKH maize_clkin
XRST VDD VSS RST CK CKB RSP RSN VBN RSW RSWB maize_rstin
XLFSR VDD VSS CK CKB RSP RSN QP QN VBN RSW RSWB maize_lfsr
XBUF VDD VSS QP QN PNP PNN VBN RSWB maize_buf
XMOD VDD VSS PNP PNN LOP LON RFP RFN VBM VBL maize_mod

* estimated wire loads between blocks
* bias lines run the length of the register, about 400 um at 0.2 fF/um
CWVBN VBN VSS 80f
CWRSW RSW VSS 80f
CWRSWB RSWB VSS 80f
CWRSP RSP VSS 20f
CWRSN RSN VSS 20f
* code from S10, 26 um inside row B, to the buffer at the register's XOR end, about 90 um of met2
CWQP QP VSS 20f
CWQN QN VSS 20f
CWPNP PNP VSS 20f
CWPNN PNN VSS 20f
CWVBM VBM VSS 20f
CWVBL VBL VSS 20f
* clock runs outside the LFSR: clkin to the LFSR's feed point and to rstin, about 300 um of met2
CWCK CK VSS 60f
CWCKB CKB VSS 60f
CWVCKH VCKH VSS 20f
* modulator outputs to the pads, about 100 um of wide met3
CWRFP RFP VSS 30f
CWRFN RFN VSS 30f
.ends maize_top
