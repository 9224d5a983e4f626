# Operating points

The node voltages below come from transient runs of the chip bench (16 chips after reset, carrier on),
with the drawn register simulated from its capacitance extraction and the other blocks as schematics,
at ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C) and both rates. They are taken from a transient,
not from an operating point, because a failed operating point turns silently into a transient one in
ngspice. The table is written by `make oppoints` (maize/optable.py reads the `.meas` lines of the four
runs); do not edit it by hand. It was last written on 2026-12-20 from the circuit of this revision.

The latch stack needs the tail at about 0.15 V or more (Vdsat near 0.12 V at 5 uA/um), and CK high
between about 0.95 V and 1.39 V at ss_cold. The least latch tail Vds is taken over the whole coded
run, so it is the dip at a clock edge, when the read side's clock device turns on through R_skew; the
greatest is in hold.

<!-- table from make oppoints -->
| Node | ss_cold, 500 Mchip/s | ss_cold, 125 Mchip/s | ff_cold, 500 Mchip/s | ff_cold, 125 Mchip/s |
|---|---|---|---|---|
| Latch tail Vds, least (stage 5 slave) (V) | 0.153 | 0.158 | 0.213 | 0.229 |
| Latch tail Vds, greatest (stage 5 slave) (V) | 0.309 | 0.322 | 0.392 | 0.421 |
| Replica tail Vds, mean (V) | 0.201 | 0.187 | 0.296 | 0.297 |
| XOR tail Vds, least (V) | 0.557 | 0.627 | 0.947 | 1.024 |
| CK high (V) | 1.165 | 1.100 | 1.164 | 1.107 |
| CK low (V) | 0.719 | 0.721 | 0.676 | 0.652 |
| OTA output, mean (V) | 0.678 | 0.743 | 1.153 | 1.221 |
| OTA common source, mean (V) | 0.504 | 0.503 | 0.768 | 0.764 |
| Modulator tail Vds, least (V) | 0.279 | 0.275 | 0.259 | 0.255 |
| VBN, mean (V) | 0.791 | 0.723 | 0.786 | 0.709 |
<!-- end of table -->

At ss_cold and 500 Mchip/s the stage-5 slave's tail dips to 0.153 V at the clock edge, just above the
0.15 V floor. The replica, which stands for a latch's settled read phase, holds 0.201 V. CK high stays
inside the 0.95 to 1.39 V window at both corners and rates. The XOR's lower pair is driven from latch
levels with no shift, so its tail keeps 0.56 V or more. The OTA output stays near VDD-|Vgs_p| (0.68 V
at ss_cold, 1.15 to 1.22 V at ff_cold), inside its range, and the modulator tail keeps more than
0.25 V.
