# Operating points

The node voltages below come from the sign-off run's chip bench runs (128 chips after reset, carrier
on), with the drawn register simulated from its capacitance extraction and the other blocks as
schematics, at ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C) and both rates. They are taken
from a transient, not from an operating point, because a failed operating point turns silently into a
transient one in ngspice. maize/optable.py writes the table from the runs' `.meas` lines and the
post's least tail Vds; do not edit it by hand. It was last written on 2026-12-21 from the CI run on
commit d4e0dd2, and `make oppoints` writes it again from runs of its own.

The latch stack needs the tail at about 0.15 V or more (Vdsat near 0.12 V at 5 uA/um), and CK high
between about 0.95 V and 1.39 V at ss_cold. The least latch tail Vds is taken over the whole coded
run, so it is the dip at a clock edge, when the read side's clock device turns on through R_skew; the
greatest is in hold.

<!-- table from make oppoints -->
| Node | ss_cold, 500 Mchip/s | ss_cold, 125 Mchip/s | ff_cold, 500 Mchip/s | ff_cold, 125 Mchip/s |
|---|---|---|---|---|
| Tail Vds, least of the register's 22 tails (V) | 0.157 | 0.172 | 0.221 | 0.242 |
| Latch tail Vds, least (stage 5 slave) (V) | 0.157 | 0.172 | 0.221 | 0.242 |
| Latch tail Vds, greatest (stage 5 slave) (V) | 0.322 | 0.329 | 0.404 | 0.428 |
| Replica tail Vds, mean (V) | 0.184 | 0.173 | 0.259 | 0.261 |
| XOR tail Vds, least (V) | 0.583 | 0.654 | 0.962 | 1.037 |
| CK high (V) | 1.172 | 1.101 | 1.174 | 1.111 |
| CK low (V) | 0.684 | 0.704 | 0.659 | 0.639 |
| OTA output, mean (V) | 0.662 | 0.663 | 1.076 | 1.078 |
| OTA common source, mean (V) | 0.503 | 0.503 | 0.767 | 0.767 |
| Modulator tail Vds, least (V) | 0.277 | 0.274 | 0.259 | 0.255 |
| VBN, mean (V) | 0.792 | 0.723 | 0.787 | 0.709 |
<!-- end of table -->

The least Vds of all 22 register tails is 0.157 V at ss_cold and 500 Mchip/s, at a clock edge, when
the read side's clock device turns on through R_skew. It is above the 0.15 V floor, which the row
tail_vds now holds at ss_cold and both rates. (A 16-chip run had given 0.153 V for stage 5's slave,
and a 64-chip run of the older circuit 0.141 V, because the first chips after reset are all 1s.) The
replica, which stands for a latch's settled read phase, holds 0.184 V. CK high stays inside the 0.95
to 1.39 V window at both corners and rates. The XOR's lower pair is driven from latch levels with no
shift, so its tail keeps 0.58 V or more. The OTA output stays near VDD-|Vgs_p| (0.66 V at ss_cold,
1.08 V at ff_cold) at both rates, since three quarters of the VBN source switch off at 125 Mchip/s,
and the modulator tail keeps more than 0.25 V.
