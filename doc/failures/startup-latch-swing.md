# Read-phase swing 6% low at ss_cold

Once the start-up bench judged the latches' own swing (not only the replica's), it never settled at
ss_cold, 500 Mchip/s: the slave's read-phase swing ended 6.0% under 0.2*VDD and the master's 2.4%,
while the replica sat within 0.3% (`signoff sim signoff/maize.toml startup --corner ss_cold --at
chip_rate=500`, schematic, 2026-12-20).

Cause: the replica's clock device is held at VCKH, which had moved 27 to 45 mV above the real CK high
once the clock nets carried the floorplan's 0.4 pF, because CK's amplitude follows the load through
the coupling divider and VCKH does not. A replica clock device that is more on sits higher on its
tail, so the loop settles VBN too low for the latches. The slave's extra loss was its load, the code
buffer's input pair, on which it did not settle inside its read phase.

Fix: R_H in maize_clkin is 15% shorter, sized for the amplitude under the drawn load, and the buffer
has a latch-level first stage. The start-up bench then gives 1.41 us with both read swings within 1.8%
of 0.2*VDD at ss_cold, 500 Mchip/s.
