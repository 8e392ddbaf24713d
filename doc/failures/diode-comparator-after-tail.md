# Output diode comparator kept switching after the tail turned off

Once the tail segment is off, the diode's comparator still follows LX. It turns on again on LX's overshoot above storage and off again as LX falls, so the `on` node made two more full swings in every transfer with nothing left to drive. We ran benches/diode.sp at tt and 0.35 V with the whole-harvester options (reltol 1e-4, chgtol 1e-16, abstol 1e-14, trtol 2) in place of its own, and it spent 964 time points from the tail's decision to the end of the run, most of them on these two swings. A 1u PMOS now holds cmp at storage from tail_done until CLR. The same run then spends 656 points there, and reverse_pct (0.70 % before and after), the turn-off current (0.27 mA) and the turn-on time (2.94 and 2.96 ns) barely move (schematic).
