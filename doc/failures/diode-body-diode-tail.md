# Output diode left LX on the body diode after the tail turned off

The tail segment turns off while 0.15 to 0.7 mA still flows forward, and whatever is left then charges LX's 1.9 pF until the body diode takes it. At tt and 0.35 V LX sat 0.3 to 0.4 V above storage for 8.2 ns after every turn-off, and for 14 ns at ff (`signoff sim signoff/odeph.toml diode --corner tt --schematic --samples 0 --at amp=0.35`, schematic). The overshoot and LX's later fall were also two separate clusters of time points.

Once off, the tail gate now rests at a hold level one threshold below VST instead of at VST. A 20u diode-connected PMOS from storage, sunk by about 2 uA from the LX-powered bias, sets that level, so the tail carries the leftover current at a few tens of mV and about 25 uA at LX = VST. A small PMOS gated by LX takes the tail gate to VST once LX has fallen a threshold below storage. The same run gives lx_high_tail_ns = 0 at tt, ss and ff, and reverse_pct 0.77 % at tt against 0.70 % before.

The hold level was first put on the main segment at its turn-off (750u at about 150 uA of hold current). Reverse charge rose to 1.79 % at tt, because the main segment went on conducting from storage while LX fell. A weaker hold brought that down to 0.94 %, but the main segment still shared enough current that the comparator no longer came back on after the first decision at ss with a 10u hold diode, and never at the fast crossing with worst-case passives (`signoff sim make/crossings.toml diode --corner ff_wcs --schematic`), so the tail stayed on through the current zero and reverse_pct reached 112 % and 165 %. On the tail the hold comes after the last decision and cannot delay it.

The tries above were run from a copy of benches/diode.sp with more nodes saved, through ngspice directly (schematic), except the crossing. The driver's pull-up to the hold level first had its well on VST. With its source a threshold below the well, the body effect left it so weak at ss that the gate took 40 ns to reach the hold level. It has its own well on the hold node now.

The hold level costs margin on the turn-off figure at ss. When the tail turns off, its 0.5 pF gate shares charge with the hold node, which drops from 1.83 V to 1.18 V and is recharged only by the 20u diode, so the gate passes VST/2 about 3 ns after the decision. The worst of ten mismatch samples at ss and 0.35 V now gives i_off_ma 0.035 against 0.098 before (`signoff sim signoff/odeph.toml diode --corner tt,ss,ff --schematic -j 2`, schematic). A 40u hold diode with a 4u kick device raised the nominal ss figure from 0.090 to 0.113 mA in the copied testbench, and with a 5u kick device the tail gate dipped below VST/2 at tt during the kick and was counted as a second turn-on, so the 20u diode was kept.
