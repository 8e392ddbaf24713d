# POR edge counted as a late start-up

After abstol was tightened to 1e-14 A, benches/refstart.sp reported startup_ms equal to por_release_ms at ss (1.10 ms) and ff (0.15 ms), although the reference had settled before the ramp ended. The POR edge couples about 0.2 mV into VBP, and the unit mirror's load took a displacement spike of 34 % for about a nanosecond, which the band test counted. The deck now tests the sensed current through a 10 us filter, and startup_ms is 0 at all three corners again.
