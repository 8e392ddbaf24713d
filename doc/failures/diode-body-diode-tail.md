# Output diode left LX on the body diode after the tail turned off

The tail segment turns off while 0.15 to 0.7 mA still flows forward, and whatever is left then charges LX's 1.9 pF until the body diode takes it. At tt and 0.35 V LX sat 0.3 to 0.4 V above storage for 8.2 ns after every turn-off, and for 14 ns at ff (`signoff sim signoff/odeph.toml diode --corner tt --schematic --samples 0 --at amp=0.35`, schematic). The overshoot and LX's later fall were also two separate clusters of time points.

Once off, the tail gate now rests at a hold level one threshold below VST instead of at VST. A 20u diode-connected PMOS from storage, sunk by about 2 uA from the LX-powered bias, sets that level, so the tail carries the leftover current at a few tens of mV and about 25 uA at LX = VST. A small PMOS gated by LX takes the tail gate to VST once LX has fallen a threshold below storage. The same run gives lx_high_tail_ns = 0 at tt, ss and ff, and reverse_pct 0.77 % at tt against 0.70 % before.

The hold level was first put on the main segment at its turn-off (750u at about 150 uA of hold current). Reverse charge rose to 1.79 % at tt, because the main segment went on conducting from storage while LX fell. A weaker hold brought that down to 0.94 %, but the main segment still shared enough current that the comparator no longer came back on after the first decision at ss with a 10u hold diode, and never at the fast crossing with worst-case passives (`signoff sim make/crossings.toml diode --corner ff_wcs --schematic`), so the tail stayed on through the current zero and reverse_pct reached 112 % and 165 %. On the tail the hold comes after the last decision and cannot delay it.

The tries above were run from a copy of benches/diode.sp with more nodes saved, through ngspice directly (schematic), except the crossing. The driver's pull-up to the hold level first had its well on VST. With its source a threshold below the well, the body effect left it so weak at ss that the gate took 40 ns to reach the hold level. It has its own well on the hold node now.
