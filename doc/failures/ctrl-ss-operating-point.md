# No operating point for the sequencer at ss

The sequence and timeout testbenches stopped at ss before the first time step, because gmin and source stepping both failed to find the operating point of about forty cross-coupled gates at 0 C. Both decks now ramp the storage from 0 V in 0.5 us with POR high and start the transient with `uic`, which is also how the block powers up, and the runs at tt, ss and ff complete.
