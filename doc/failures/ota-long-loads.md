# Longer OTA loads without headroom

The replica's swing error came from the error amplifier's own gain of 13.5 to 24 with L=0.18 pfet
loads, so we first tried the loads at L=0.5 and W=28, with the VBN source XMPS following them. The
pfet threshold at ss_cold rises from 0.99 V at L=0.18 to 1.12 V at L=0.5, so the mirror node fell
from 0.707 to 0.563 V and left the pair 0.07 V of Vds. The swing error at ss_cold, 125 Mchip/s, grew
from 0.61 to 1.9%. A longer pair (W=2 L=8) lowered its common source to 0.39 V, but the OTA gain at
ss_cold, 500 Mchip/s, was 3.4. A narrow one (W=1 L=8) ran in strong inversion with Vds under Vdsat,
for a gain of 4.9 there. Loads at L=0.3 gave 7.

Fix: loads at L=0.25 and W=28, where the mirror sits at 0.672 V at ss_cold and the pair keeps 0.16 V.
The OTA gain is 25 to 29 at the four corners. The rest of the error was the OTA output moving between
rates, since VBN carries four times the current at 500 Mchip/s. Three quarters of XMPS's fingers are
now switched off with RATE, so its current density, and the OTA output with it, holds at both rates.
The swing error in the loop bench is then 0.19% or less everywhere.

Along the way, a break by inductor and capacitor at the replica's tail gate and at clkin's VBN input,
with a second clkin as the load on VBN, read 51.5 deg at ff_cold, 125 Mchip/s, where the double
injection at the bias block's VBN pin reads 47.7 deg on the same circuit. The DC gains agreed
(39.45 dB). The two schemes count clkin's own path from its tails through the clock to the register's
tails differently, and we keep the double injection, which reads lower.

The figures come from schematic loop-bench runs made while designing, with the register from its
capacitance extraction as it stood before the redraw.
