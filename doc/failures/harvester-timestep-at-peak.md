# Whole harvester stops at the first peak detection (open)

The whole-harvester transfer bench at tt stops with "timestep too small" at 8.49 ms, where PK falls at the first true peak. The device named in the message changes from run to run (node lin, the bench pnpMPA, npn13G2 instances in odeph_ref). Removing odeph_zcd or odeph_diode does not move the stop, nor does replacing the Schmitt on PK by two inverters. A 0.5 us maximum step passes the first transfer and stops at 9.15 ms, at seven minutes a run. Every block passes its own bench at tt, ss and ff. The cause is not found yet, so every row that needs the whole harvester stands in `signoff/pending`.
