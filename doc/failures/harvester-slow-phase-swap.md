# Efficiency at ff lost to a slow below-ground phase swap

The transfer bench at ff and 0.7 V with 3.0 V storage (`signoff sim make/long.toml transfer --corner ff --schematic --at amp=0.7 --at hi=1 --at vdd=3.0`, schematic) gave eff_pct 19.3 against 79.4 in an earlier run of the same bench whose cells differed only in the output diode. In this run the sequencer left the phase wrong after its early energize, so PB drifted below ground under the slow start of the source current and the below-ground sense swapped the phase at 3.75 ms, inside the first half cycle. Storage supplied about 0.74 nC over the 30 us in which PB passed -30 mV and BGB rose, before either clamp moved, and about 0.14 nC more while the clamps and input switches changed over. That is about 3 nJ, which the efficiency over whole half cycles counts against the first transfer. In the earlier run the swap came at 3.0 to 3.5 ms and cost almost nothing. BGB comes from a starved inverter limited to about I_REF, so it crosses the sequencer's input thresholds in microseconds. The bench does not split the cells' supplies, so whether the current flows in the sequencer's phase latch or elsewhere was not measured. Not fixed yet. An output stage on BGA and BGB that snaps once the starved inverter passes its threshold, or inputs in the sequencer that draw no current at mid-rail, would remove it.
