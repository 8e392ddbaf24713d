# Hysteresis bench stopped in one mismatch sample

After the hysteresis sink was doubled, sample 19 of benches/hyst.sp at tt stopped at 25.78 ms, at its falling trip, with "Timestep too small" naming the reference's npn13G2 (xref.xq1). The other 19 samples passed. The deck had ngspice's trtol at 2, as the whole-harvester decks have it. With trtol at 1, or with reltol at 1e-5 instead, the same sample runs through and gives 2.55 mV of hysteresis, while maxord=2 alone did not help. The deck now sets trtol to 1.
