# Output diode tail on at power-up

The latches of odeph_diode are cleared only by CLR, which is the first ZEN. In the whole-harvester transfer bench at ss (`signoff sim make/long.toml transfer --corner ss --schematic --at amp=0.7 --at hi=1 --at vdd=3.0`, schematic) they powered up armed, so the tail segment was on while SN held LX at ground, and storage supplied 36.5 mA from 0.5 ms until the first energize at 2.9 ms. The quiet window then read 19 mW of quiescent power and eff_pct came out at 8 million percent. At tt the same latches happened to power up cleared. The tail's enable is now a NOR3 that also needs LX above the threshold of a small inverter on LX. While the tail conducts LX sits at storage, so the extra input changes nothing in a transfer, and with LX low the tail cannot be on whatever state the latches hold. The same run up to 3.2 ms now draws 47 uA during the reference's start-up and 12 nA once it has settled.

The latches are now also cleared while LX is low, so they start every transfer cleared from power-up on. We ramped VST from 0 to 3 V in 1 us with LX held low through 100 ohm, running the cell alone through ngspice (schematic). The earlier cell came up with armed and main_done set at tt, ss and ff, and the present one comes up with every latch cleared and both gates at VST. The clear on LX's fall also took 77 time points a transfer off the whole-harvester transfer bench at tt and 0.7 V, against a copy that clears on CLR alone (6,867 against 6,944, `signoff sim signoff/odeph.toml transfer --corner tt --schematic -j 1 --at amp=0.7 --at hi=1 --at vdd=3.0`, schematic).
