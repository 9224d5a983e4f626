* maize_lfsr: ten CML flip-flops, D1 = Q3 xor Q10, code out at Q10
.subckt maize_lfsr VDD VSS CK CKB RSP RSN QP QN VBN RSW RSWB

* feedback
XX VDD VSS QP QN q3p q3n d1p d1n VBN RSWB maize_xor

* stage 1
XM1 VDD VSS d1p d1n CKB CK m1p m1n VBN RSW RSWB maize_latch
XS1 VDD VSS m1p m1n CK CKB q1p q1n VBN RSW RSWB maize_latch

* stage 2
XM2 VDD VSS q1p q1n CKB CK m2p m2n VBN RSW RSWB maize_latch
XS2 VDD VSS m2p m2n CK CKB q2p q2n VBN RSW RSWB maize_latch

* stage 3, loaded with 1 under reset
XM3 VDD VSS q2p q2n CKB CK RSP RSN m3p m3n VBN RSW RSWB maize_latch_rst
XS3 VDD VSS m3p m3n CK CKB q3p q3n VBN RSW RSWB maize_latch

* stages 4 to 10
XM4 VDD VSS q3p q3n CKB CK m4p m4n VBN RSW RSWB maize_latch
XS4 VDD VSS m4p m4n CK CKB q4p q4n VBN RSW RSWB maize_latch
XM5 VDD VSS q4p q4n CKB CK m5p m5n VBN RSW RSWB maize_latch
XS5 VDD VSS m5p m5n CK CKB q5p q5n VBN RSW RSWB maize_latch
XM6 VDD VSS q5p q5n CKB CK m6p m6n VBN RSW RSWB maize_latch
XS6 VDD VSS m6p m6n CK CKB q6p q6n VBN RSW RSWB maize_latch
XM7 VDD VSS q6p q6n CKB CK m7p m7n VBN RSW RSWB maize_latch
XS7 VDD VSS m7p m7n CK CKB q7p q7n VBN RSW RSWB maize_latch
XM8 VDD VSS q7p q7n CKB CK m8p m8n VBN RSW RSWB maize_latch
XS8 VDD VSS m8p m8n CK CKB q8p q8n VBN RSW RSWB maize_latch
XM9 VDD VSS q8p q8n CKB CK m9p m9n VBN RSW RSWB maize_latch
XS9 VDD VSS m9p m9n CK CKB q9p q9n VBN RSW RSWB maize_latch
XM10 VDD VSS q9p q9n CKB CK m10p m10n VBN RSW RSWB maize_latch
XS10 VDD VSS m10p m10n CK CKB QP QN VBN RSW RSWB maize_latch

.ends maize_lfsr
