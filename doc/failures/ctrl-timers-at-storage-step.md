# Timers resting at VST cost time points at the storage step

The first cut of the 145-device sequencer (see "A leaner sequencer reached 145 devices, not 110") had an empty timeout that ran down from VST, so its reader gave the active-high output that the transfer latch needs. Its capacitor rests at VST, and with the deck's `uic` start it charged up from zero through its resistor after the storage step. Its reader switched 3 us into the transfer bench and cost 80 time points there (`signoff sim make/long.toml transfer --corner tt --schematic --at amp=0.7 --at hi=1 --at vdd=3.0`, schematic).

Clearing that timer from sn_b, whose PMOS holds it at VST from early in the step, removed the 3 us edge. The capture bench at ss (`signoff sim make/long.toml peak --corner ss --schematic --samples 2 -j 2 --at amp=0.35 --at hi=1`, schematic) still spent 2,602 time points in its first 0.25 ms instead of 2,243 on main, because the 1 pF timeout capacitor and the end timer's 0.2 pF still lagged the storage step, and their readers switched 180 to 260 ns into it. A 0.45u PMOS from por_b on each capacitor took only 20 points off.

The empty timeout now runs up from zero on sn_b, which is high in de-energize only, and is cleared by SN, so it rests at zero as on main. Its active-low output clears the seen latch and is read into the LX NAND as LX low, which ends de-energize whether LX never rose or never fell back. The end timer keeps its por_b PMOS. The same capture run then spent 2,309 points in its first 0.25 ms, and 5,648 and 5,788 in all for samples 1 and 2 (5,599 and 5,675 on main).

The 145-device cell was not kept (see "A leaner sequencer reached 145 devices, not 110").
