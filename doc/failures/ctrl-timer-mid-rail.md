# Timers left their readers mid-rail after a transfer

The new sequencer drew 34 nA in the last wait step of the sequence testbench at tt, and 2.4 uA after each transfer, because the energize and empty timeouts, which never reach their trip in a normal transfer, were left near 1 V and decayed through their resistors for tens of microseconds with the long-channel reader half on (schematic). Each timer now has an NMOS that clears its capacitor when its step ends, and the same run draws 0.84 nA in the wait step.
