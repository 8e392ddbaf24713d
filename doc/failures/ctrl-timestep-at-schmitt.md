# Timestep too small when a timer's Schmitt trigger switches

The sequence testbench at tt stopped with "timestep too small" the moment the 100 ns end timer's Schmitt trigger snapped, although the same trigger with its rhigh and cmim simulates cleanly on its own. Non-overlapping master and slave enables for the phase flip-flop went in first and did not change the failure. Limiting the Gear integration to second order with a tighter charge tolerance (`.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16`) lets the sequence and timeout testbenches pass at tt, ss and ff, so both decks carry that line. The margin is small: with reltol=1e-3, with a 20 ns maximum step, or with rshunt=1e12 the same deck still stops at one of the timer or phase-toggle events, so any deck that contains the sequencer should use these options.
