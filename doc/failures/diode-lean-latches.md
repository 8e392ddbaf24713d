# Leaner output diode latches saved few whole-harvester time points

The output diode's one-turn-on sequence was rebuilt to cut the cell from 101 to 65 MOS devices and the transfer bench's time points. The four NOR latches, the three NOR gates that set them, the clear gate, the NAND and the NOR3 were replaced by four ratioed latches (a weak inverter pair that the set stack overpowers), each cleared by a PMOS gated by LX. The first latch, tail_enable, drives the tail's output stage directly, and the main segment's NOR takes onb itself, so each gate is two stages from the comparator instead of four or five. CLR is no longer used inside the cell, because LX sits low from power-up and through every energize and the LX-gated clears cover every clear that CLR gave.

| run | before (101 devices) | after (65 devices) |
| --- | --- | --- |
| transfer, tt, 0.7 V, points_per_transfer | 6,844 | 6,607.5 |
| transfer, tt, 0.7 V, eff_pct | 82.395 | 82.387 |
| transfer, tt, 0.7 V, residual_pct | 1.9592 | 1.9606 |
| diode, tt, 0.35 V, points | 615 | 538 |

The transfer figures come from `signoff sim make/long.toml transfer --corner tt --schematic --at amp=0.7 --at hi=1 --at vdd=3.0`, and the diode figure from `signoff sim signoff/odeph.toml diode --corner tt,ss,ff --schematic`, both on the schematic and on the same machine. That is 237 points a transfer, far from the 1,600 that a diode-connected PMOS saved. A copy of benches/diode.sp run with the whole-harvester solver options through ngspice directly (schematic) shows why. The points sit in four clusters of 300 to 800 (LX's flight and the turn-on, the main segment's turn-off with the comparator's return, the tail's turn-off, and LX's fall with the clear), and the new logic only shortened each cluster. A larger saving has to remove a cluster, for example by making the main segment's turn-off and the tail's turn-off one decision, which the comparator's offset does not allow at the tail's trip.

The first cut cleared the kick on the hold level at the first turn-on, as before. With the faster latch the kick ended before the tail's driver had pulled its gate low, so at tt and 0.35 V the tail gate rose back through VST/2 and the bench counted two turn-ons and a turn-off at 4.8 mA (same copied testbench). The kick device is now gated by the tail gate itself, so the kick lasts until the tail is driven on. The kick is then a little weaker, and lx_high_ns at ss and 0.35 V rose from 0.88 to 1.63 ns, still under the 5 ns limit.

The power-up case of the crowbar note was run again with the new clear. With VST ramped from 0 to 3 V in 1 us and LX held low through 100 ohm, the cell alone through ngspice at the tt, ss and ff models (27 C) comes up with every latch cleared and both gates at VST, tail_enable never above 0.39 V, and at most 16 uA drawn from VST during the ramp (schematic).

At the fast crossing with worst-case passives, two of ten mismatch samples at 0.35 V then kept the tail on through the current zero (reverse_pct 165.5 % at samples 3 and 4, no turn-off figure), where the cell before this change gave 0.91 to 0.96 % on every sample (`signoff sim make/crossings.toml diode --corner ff_wcs,ss_bcs --schematic -j 1`, schematic, ss_bcs met). The cause and the timer that fixed it are in the note "Output diode tail never armed after a late first turn-off".

A run of the cell alone with LX held at VST through 1 kohm during the supply ramp, and then pulled low through 10 ohm, shows that CLR is not needed for the clear (tt, ss and ff models, 27 C, schematic). The cell comes up with tail_enable low and both gates off, although tail_done may come up set. The first fall of LX clears every latch. The 42 mA spike at that fall (0.58 nC) is the tail conducting from its hold level, and the cell before this change gives the same 0.58 nC with CLR held high through the ramp or held low.
