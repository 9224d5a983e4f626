# Clock-edge spike at ff, 85 C, 1.62 V

The crossed-corner chip run at ff transistors with low R and C, 85 C and 1.62 V gave a spike of 6.5% of
the swing at PNP-PNN, over the 5% limit, with no chip error (`signoff sim sweeps/crossed.toml chip
--corner ff_hot_low --at chip_rate=500 --at chips=64`, extracted register, 2026-12-20). The other
crossings and the four locked corners stayed under 3.9%.

Cause: when the last slave's read side opens with unchanged data, the tail's current first discharges
the read pair's common source, both loads lose current together, and Q10 dips by half its level for
about 100 ps (the race bench's dip_pct). The buffer's W=40 pair sat on Q10 directly and passed the dip
where the latch swing was smallest against its switching range.

Tried: a larger ripple filter (120 and 200 fF gave 6.1 and 5.4%); a W=80 input pair (3.7%), which
also loaded Q10 with about 130 fF, so the last slave no longer settled in its read phase (the
start-up bench's read swing fell to 17% under 0.2*VDD).

Fix: a latch-level first stage in maize_buf (W=10 pair, a latch tail, latch loads). Q10 carries one
W=10 pair, and two limiting stages stand between the dip and PNP-PNN: 2.4% at that crossing (24
chips), 2.2% at tt. It costs a latch tail, 0.45 mW at tt and 500 Mchip/s. The crossing stays as the
rows spike_ff_hot_low and chip_errors_ff_hot_low.
