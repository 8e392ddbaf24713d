# Energize bench ran for more than ten minutes

With `.tran 0.1n 2.4m` the first full run of benches/energize.sp at tt did not finish in ten minutes, because ngspice limits the internal step to the print step when no maximum step is given, which meant 24 million points. The deck now gives `.tran 1n 2.4m 0 0.5u` and runs in about 25 s. The transfer figures agree with a 0.1 ns run of the first 4.6 us to within 0.1 ns for t_zcd_ns and 0.01 percentage points for residual_pct.
