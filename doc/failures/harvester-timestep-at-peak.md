# Whole harvester stopped at the first peak detection

The whole-harvester transfer bench at tt stopped with "timestep too small" at 8.49 ms, where PK falls at the first true peak, and the device named in the message changed from run to run (node lin, the bench pnpMPA, npn13G2 instances in odeph_ref). That name is only the first matrix node that fails the convergence test. Just before the stop, the comparator output O1 inside odeph_peak ramps almost linearly into the threshold of its starved second stage, so the default truncation control (trtol=7) takes a 2.3 us step across PK's edge and the start of energize, and no shorter step recovers once that one has failed. Removing odeph_zcd or odeph_diode, more Newton iterations (itl4=100), pivrel, rshunt and KLU did not help, and no cell has a node without a DC path. The whole-harvester decks now use trtol=2, which only tightens the step control: the storage current before the stop agrees to 0.1 pA, the transfer bench completes at tt with eff_pct 74.4 and residual_pct 1.9, and the harvest bench completes with three transfers of each polarity. A 14.5 ms transfer run now takes about 11 minutes. The harvest bench at ff still stops at 9.3 ms, after its first transfer, and the slow PK edge itself is listed in `doc/failures/peak-output-crowbar.md`.
