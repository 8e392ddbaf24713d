# Efficiency at ff lost to a slow below-ground phase swap

The transfer bench at ff and 0.7 V with 3.0 V storage (`signoff sim make/long.toml transfer --corner ff --schematic --at amp=0.7 --at hi=1 --at vdd=3.0`, schematic) gave eff_pct 19.3 against 79.4 in an earlier run of the same bench whose cells differed only in the output diode. In this run the sequencer left the phase wrong after its early energize, so PB drifted below ground under the slow start of the source current and the below-ground sense swapped the phase at 3.75 ms, inside the first half cycle. Storage supplied about 0.74 nC over the 30 us in which PB passed -30 mV and BGB rose, before either clamp moved, and about 0.14 nC more while the clamps and input switches changed over. That is about 3 nJ, which the efficiency over whole half cycles counts against the first transfer. In the earlier run the swap came at 3.0 to 3.5 ms and cost almost nothing. BGB comes from a starved inverter limited to about I_REF, so it crosses the sequencer's input thresholds in microseconds. The bench does not split the cells' supplies, so whether the current flowed in the sequencer's phase latch or elsewhere was not measured. The starved inverter now drives BGA and BGB through two inverters, the first with 0.5u/5u devices to limit its current while its input passes, the second of ordinary size, so that the sequencer sees a much sharper edge. The same bench at ff then gives eff_pct 75.1 with the swap still at 3.5 to 4.0 ms, and the 0.5 ms around it takes 0.35 nJ from storage instead of 3.0 nJ. In benches/energize.sp the sense trips at -27.9, -25.9 and -30.7 mV at tt, ss and ff (-30.9 mV at ff before) and the sense cell draws 0.72, 0.69 and 2.06 nA (2.04 nA at ff before).
