# Output diode turned on after LX had overshot

At LX's flight the pass device turned on about 3 ns after LX passed storage, and LX rode 0.6 to 0.8 V above VST meanwhile (lx_high_ns 2.8 at tt and 3.3 at ss at 0.35 V, schematic, `signoff sim signoff/odeph.toml diode --corner tt --schematic --samples 0 --at amp=0.35`). Half of that delay was the Schmitt trigger's weak pull-up, which took 1.5 ns to lift the latches and the NAND on its own. It now drives one small inverter and a buffer, which saves about 0.4 ns.

The rest is the comparator, so the tail's hold level is also pulled down by LX's edge through 100 fF and a 3u NMOS. The tail then conducts as soon as LX passes VST, and LX stays within 0.4 V of storage at 0.35 V. The first kick lasted about 5 ns and at ss it ended before the comparator had decided, so the tail gate dipped below VST/2, rose again and was counted as a turn-on and turn-off at 4.8 mA. The kick now lasts about 20 ns and is cut at the first turn-on, since after that it only draws current from storage through the hold diode. With a 40u to 80u hold diode and a stronger kick the crowbar cost 10 to 30 pJ a transfer (e_loss_pj 101 against 72 at tt and 0.35 V). With the 20u diode and the cut, e_loss_pj is 74.6 against 71.7 before. These tries were run from a copy of benches/diode.sp with more nodes saved, through ngspice directly (schematic).

With the tail alone at the hold level, LX still rose to VST + 0.9 V for about 2.5 ns at 1.2 V, since 250u cannot carry 17 mA one threshold below VST. Until the first turn-on the main gate now rests at the hold level as well, and the kick device is 6u, which gives lx_high_ns 1.7, 2.4 and 1.3 at tt, ss and ff at 1.2 V and 0.27, 0.74 and 0 at 0.35 V, for e_loss_pj 79.2 against 71.7 at tt and 0.35 V (`signoff sim signoff/odeph.toml diode --corner tt,ss,ff --schematic -j 1`, schematic). The peak of the overshoot (0.8 to 0.9 V at 1.2 V) is set by LX's own edge, which at 17 mA is faster than any gate here.
