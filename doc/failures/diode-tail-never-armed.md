# Output diode tail never armed after a late first turn-off

With the leaner latches, two of ten mismatch samples at the fast crossing with worst-case passives (ff_wcs, 0.35 V, samples 3 and 4) kept the tail on through the current zero, with reverse_pct at 165.5 % and no turn-off figure. The main segment turns off at about 0.76 mA there. That is late, because the comparator integrates a very small overdrive at this corner, and it leaves the tail alone at roughly its own trip. cmp then settles near 0.93 V, between the Schmitt trigger's falling and rising trips, and the Schmitt output only creeps to about 1.5 V, so `on` never rises again and tail_armed is never set.

The cell before the leaner latches did no better by design. We reran sample 4 of both cells through ngspice directly with cmp, the Schmitt output and the latch nodes saved (copies of the decks that signoff wrote, schematic). In the old cell the Schmitt output crept to 1.66 V instead of 1.49 V, which was just enough for its lighter `on` inverter to give one full pulse, and that pulse armed the tail. Which side of the line a sample lands on is a matter of a few millivolts on cmp, so no sizing of the inverters fixes it. Cutting the Schmitt trigger's hysteresis once main_done is set was also tried (same decks) and did not arm the tail, because the plain trip sits at about the same cmp level.

The tail is now also armed by a timer. main_done charges a 100 fF cmim through about 140 kohm of rhigh, and Ms8 sets tail_armed once that node reaches about 1.2 V, 7 to 10 ns after the main segment turns off. In the runs we probed the comparator turns on again 3.7 to 4.4 ns after main_done whenever the tail is still above its trip, so the timer only acts when that turn-on is not coming. Sample 4 now turns the tail off at 0.38 mA. The cell has 66 MOS devices, one resistor and one capacitor.

The first version put Ms8 straight to ground. main_done_late stays high for tens of nanoseconds after LX falls, so Ms8 fought the LX clear of tail_armed and ngspice stopped with "timestep too small" at 1.379 us in sample 4. Ms8 now sits on top of Ms6, which main_done gates, so the clear wins as soon as main_done is cleared.

| run (schematic) | old cell (101 devices) | 65 devices | with the timer |
| --- | --- | --- | --- |
| ff_wcs, 0.35 V, reverse_pct over 10 samples | 0.910 to 0.956 % | 0.930 to 165.55 % | 0.919 to 0.985 % |
| ff_wcs, 0.35 V, i_off_ma over 10 samples | 0.223 to 0.340 | 2 samples without a value | 0.242 to 0.406 |

The command was `signoff sim make/crossings.toml diode --corner ff_wcs,ss_bcs,ff_low --schematic -j 2` (`--corner ff_wcs` alone for the old cell). The runs are in /work/runs/diode5/base_cross_ffwcs, /work/runs/diode5/v3_cross and /work/runs/diode6/cross2.

The timer costs a little energy, since Clate is charged from storage once a transfer. The transfer bench at tt and 0.7 V (`signoff sim make/long.toml transfer --corner tt --schematic -j 2 --at amp=0.7 --at hi=1 --at vdd=3.0`, schematic, run /work/runs/diode6/transfer) gives eff_pct 82.347 against 82.387 without the timer, fixed_nj 0.27581 against 0.27388, and 6,551.5 points a transfer against 6,607.5.
