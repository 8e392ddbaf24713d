# Comparator armed at rest in one mismatch sample

With the hold after the power-on reset in place, benches/pkrest.sp over 10 mismatch samples on the high range (schematic) still counted one PK edge at tt, ss and ff, always in sample 9. There PK rose about 3.3 ms after the release at tt and stayed high with the piezo at rest. That sample has the lowest rising trip of the 20 in the hysteresis bench at tt (1.04 mV against a mean of 1.98 mV), so the follower's own offset, which sets ATT - VD at rest, was enough to arm it. The sequencer starts a transfer only when PK falls, so this edge does not start a transfer by itself, but it leaves the comparator armed, and its armed current flowing, until the first real peak.

The hysteresis sink MHN was doubled to I_REF/4, which raises the rising trip from 2.17 mV to 3.07 mV at tt and leaves the falling trip at 0.64 mV. The same 10 samples then count no edge at tt (high range), ss and ff (both ranges), and at ff and 0.35 V every one of 10 samples still arms, at 94.6 % or more of the true peak.
