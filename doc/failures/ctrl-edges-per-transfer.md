# Fewer sequencer edges saved few whole-harvester time points

We tried to cut the transfer bench's time points by shortening the sequencer's gate chains and keeping its stack nodes still. All figures are from the schematic, with the transfer bench run as `signoff sim make/long.toml transfer --corner tt,ff --schematic --at amp=0.7 --at hi=1 --at vdd=3.0` and the sequence testbench as `signoff sim signoff/odeph.toml sequence --corner tt --schematic`.

A first cut drove SA, SB and ready from the energize latch instead of ZEN, two stages earlier, and added deenergize to ZEN's NOR. PK-to-ZEN in the sequence testbench grew from 20.4 to 34.6 ns, because energize rises through the 0.5u/12u PK device and now carried three more gates, and the transfer bench at tt rose to 6,817.5 points a transfer (eff_pct 82.283). That cut was dropped.

The kept version leaves the start chain as it was. SN is the OR of deenergize_b and empty (see "SN dipped at the end step"). In both NORs the input that moves most sits next to the output. In the below-ground and wait terms of the phase latch and of the SA and SB latch, ready sits next to ground, and in the energize latch's pull-up deenergize sits next to VST, so fewer of the nodes between them swing on their own. The cell has 158 MOS devices (156 before).

| run | before | after |
| --- | --- | --- |
| transfer, tt, points_per_transfer | 6,780 | 6,724 |
| transfer, tt, eff_pct | 82.361 | 82.369 |
| transfer, tt, residual_pct | 1.9537 | 1.9531 |
| transfer, tt, fixed_nj | 0.2776 | 0.2644 |
| transfer, ff, points_per_transfer | 6,642.5 | 6,612.5 |
| transfer, ff, eff_pct | 80.763 | 80.760 |
| transfer, ff, residual_pct | 2.4568 | 2.4557 |
| sequence, tt, points | 8,674 | 8,609 |

We counted the time points in the transfer run's waves.txt in 10 ns windows around ZEN's rise in the first transfer at tt. About 890 of the start cluster's points fall in the 20 ns after ZEN crosses VST/2 (891 before, 895 after), so the start cluster is set by the SB-to-SA handover and the ZCD's start rather than by the sequencer's internal nodes. The 80 ns window of the end step went from 620 to 598 points. A larger saving has to come from the power-stage events that share these clusters.
