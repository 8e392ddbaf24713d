# Output diode turned on after LX had overshot

At LX's flight the pass device turned on about 3 ns after LX passed storage, and LX rode 0.6 to 0.8 V above VST meanwhile (lx_high_ns 2.8 at tt and 3.3 at ss at 0.35 V, schematic, `signoff sim signoff/odeph.toml diode --corner tt --schematic --samples 0 --at amp=0.35`). Half of that delay was the Schmitt trigger's weak pull-up, which took 1.5 ns to lift the latches and the NAND on its own. It now drives one small inverter and a buffer, which saves about 0.4 ns.

The rest is the comparator, so the tail's hold level is also pulled down by LX's edge through 100 fF and a 3u NMOS. The tail then conducts as soon as LX passes VST, and at 0.35 V LX now stays 0.3 V or more above storage for 0.35 ns at tt, 0.88 ns at ss and 0.07 ns at ff. The first kick lasted about 5 ns and at ss it ended before the comparator had decided, so the tail gate dipped below VST/2, rose again and was counted as a turn-on and turn-off at 4.8 mA. The kick now lasts about 20 ns and is cut at the first turn-on, since after that it only draws current from storage through the hold diode. With a 40u to 80u hold diode and a stronger kick the crowbar cost 10 to 30 pJ a transfer (e_loss_pj 101 against 72 at tt and 0.35 V). With the 20u diode and the cut, e_loss_pj is 74.6 against 71.7 before. These tries were run from a copy of benches/diode.sp with more nodes saved, through ngspice directly (schematic).

With the tail alone at the hold level, LX still rises to VST + 0.9 V for about 2.5 ns at 1.2 V, since 250u cannot carry 17 mA one threshold below VST (lx_high_ns 2.3, 2.5 and 2.5 at tt, ss and ff, and 2.95 at ss with best-case passives, `signoff sim signoff/odeph.toml diode --corner tt,ss,ff --schematic -j 2` and `signoff sim make/crossings.toml diode --corner ff_wcs,ff_low,ss_bcs --schematic -j 1`, schematic). We tried resting the main gate at the hold level as well until the first turn-on, with a 6u kick device. That brought lx_high_ns at 1.2 V down to 1.7, 2.4 and 1.3, but the whole-harvester transfer bench at tt and 0.7 V then took 7,039 time points a transfer against 6,867, and eff_pct fell from 82.388 to 82.339 (`signoff sim signoff/odeph.toml transfer --corner tt --schematic -j 1 --at amp=0.7 --at hi=1 --at vdd=3.0`, schematic), so it was dropped. The peak of the overshoot (0.8 to 0.9 V at 1.2 V) is set by LX's own edge, which at 17 mA is faster than any gate here.
