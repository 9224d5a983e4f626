# Swapped-OTA fault left the loop bench without an operating point

With the loop broken at the bias block's VBN pin by double injection, the planted fault that swaps the
error amplifier's inputs no longer left a measurable loop. The positive feedback latches the loop at a
rail (OTA output at VDD, VBN near 0.28 V at ff_cold), where the loop gain never reaches 0 dB, and at
ss_cold, 125 Mchip/s ngspice found no operating point at all. The faults check counts a run that gives
no value as an error, not a catch, so the CI run on f84653e failed on that fault while every row of
the clean circuit was as expected.

Fix: the loop bench prints its margin only when the loop crosses 0 dB (a loop latched at a rail then
reads as not measured), prints the replica's error as a row of its own (replica_error, at most 1%),
and the fault is judged on the start-up bench. That bench ramps the supply from zero, so it always
has a starting point, and with the inputs swapped the latches' swing never reaches its band: 5.25 us
at every corner and rate against the 5 us row.
