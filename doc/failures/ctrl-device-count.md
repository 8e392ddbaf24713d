# A leaner sequencer reached 145 devices, not 110

We rebuilt odeph_ctrl to cut the time that every whole-harvester and capture run spends on it. The cell had 158 MOS devices, and we aimed at 110 or fewer with the same sequence. The leaner cell reached 145, and its time points came out about where they were, a few per cent more in the whole harvester, so it was not kept. The cell on main is still the 158-device sequencer, with the blanking timer cleared from ZEN. The leaner cell is kept on the branch wip/ctrl5 of the project's repository for reference.

The step is now held in two latches that change one at a time, like a two-bit Gray counter. transfer is set at the peak and cleared at the abort or at the empty step, and the de-energize latch (its output is RST) is set when ZC falls and cleared by the end timer. Energize, de-energize and the empty step are the three states in which at least one of them is set, so the separate energize and empty latches are gone, and SN is the OR of the two latch complements with no race at either end. The ZC-seen and LX-seen latches are one latch (seen), set by ZC in energize and cleared when LX rises in de-energize. por_b goes straight into the NANDs that give RST and transfer_b, so the reset inverter is gone and RST takes the place of the de-energize latch's own inverter. The phase latch copies SA and SB while RST is high, and the SA and SB latch takes the phase whenever transfer is low.

Every protection that the other ctrl notes explain is still in the cell. POR is read by the same low-threshold inverter, and ZEN is a NOR of RST and transfer_b, both of which por_b pulls high directly. PK enters through the same long devices, each next to its latch output. POR breaks every latch (through por_b in the de-energize, transfer and phase latches, and through those in the others). SA and SB still release one output only after the other has fallen. The blanking timer is still cleared from ZEN, and every timer that a latch output ends is cleared at least one stage after the latch's own hold has switched.

We found no way to 110 without dropping a function. The armed, transfer, de-energize and seen latches cost 8, 20, 16 and 18 devices (with the LX NAND), the phase and the SA and SB latch 42, and the four timers 13, which leaves 28 for the POR reader, ready, ZEN, the ZC NAND and the GA, GB and SN drivers. The phase toggle needs both the phase and the SA and SB latch, because an abort must put SA and SB back. Merging the blanking and end timers needs an XOR of the two step latches, which costs more than the timer. Merging the energize and empty timeouts leaves no time for the empty step after an energize timeout.

All figures are from the schematic. The sequence figures are from `signoff sim signoff/odeph.toml sequence --corner tt,ss,ff --schematic -j 2` (main at 9513c89 against this cell).

| Figure | main | this cell |
| --- | --- | --- |
| MOS devices | 158 | 145 |
| sequence, points at tt, ss, ff | 8,612, 8,576, 8,485 | 8,651, 8,693, 8,554 |
| sequence, t_start_ns at tt | 17.6 | 17.9 |
| sequence, t_abort_ns at tt, ss, ff | 336, 487, 212 | 334, 485, 210 |
| sequence, idle_na at tt, ss, ff | 0.65, 0.76, 1.27 | 9.6, 104, 1.2 |

The idle current is read 600 ns after the abort. The end timer now rests charged, so after the abort it charges again through its resistor, and at tt and ss that tail has not died out by then. It is a few picojoules per transfer, and the wait-step current a microsecond later is back under a nanoampere.

The whole-harvester transfer bench (`signoff sim make/long.toml transfer --corner tt --schematic --at amp=0.7 --at hi=1 --at vdd=3.0`) and the capture bench are in the table below. The capture bench was run once for each cell at the same time on two cores, one sample each without mismatch, so that the times compare (`signoff sim make/long.toml peak --corner ss --schematic --samples 0 -j 1 --at amp=0.35 --at hi=1`).

| Figure | main | this cell |
| --- | --- | --- |
| transfer, points_per_transfer | 6,844 | 7,119.5 |
| transfer, eff_pct | 82.395 | 82.322 |
| transfer, residual_pct | 1.959 | 2.010 |
| transfer, fixed_nj | 0.274 | 0.316 |
| transfer, time points in the whole run | 16,984 | 17,541 |
| capture at ss, time points | 5,523 | 5,629 |
| capture at ss, run time | 122 s | 120 s |
| capture at ss, capture_pct | 97.093 | 97.093 |

Fewer devices did not give fewer time points. In the capture bench the cell leaves POR in about 50 fewer points and the closure costs about 40 more, and the run time per point falls with the device count, so the capture run takes about as long as before. In the transfer bench each transfer costs about 4 % more points. An earlier cut with 142 devices (the empty timeout running down from VST, see "Timers resting at VST cost time points at the storage step") gave 6,971 points a transfer, eff_pct 82.306 and residual_pct 1.983, but about 350 more points at the storage step of the capture bench. In that cut the energize start and the blanking edge each cost about 60 points more than on main, although the blanking timer and its loads are the same. The de-energize and empty steps of this cell cost about 190 points more than on main. We did not trace which nodes cause it.
