# Whole harvester stopped while the storage was below 1 V

With ngspice's default tolerances plus method=gear and gmin=1e-15, the whole-harvester power-up stops with "timestep too small" while VST is still between 0.4 and 0.8 V. With the storage ramped over 1 ms (the powerup bench with that .options line and a 1 ms ramp, schematic) it stops at 0.123 ms at tt and 0.191 ms at ss, with the same time and iteration count for the first landed and the new odeph_ref, and with the 0.5 us step the first landed cell stopped at 0.162 us at ss. At those moments the sequencer's latches (zc_seen, lx_seen, idle, empty_b), the ZCD output and the SN driver in odeph_switch are resolving at a supply below the devices' thresholds. The sequencer alone, with POR tied to VST through 100 kohm, stops at 75 ns of the 0.5 us step, and without the sequencer the 1 ms ramp at ss stops where the output diode's latches resolve at 0.65 V. The other whole-harvester decks keep their tight tolerances.

The sequencer now holds its reset in every latch, reads POR through a low-threshold inverter and takes reset into ZEN. While the storage steps up in 0.5 us, POR from odeph_ref reaches only a quarter to a half of VST below 0.9 V, and no gate of the cell has the current to follow a 6 V/us supply there, so its outputs sit at 10 to 50 % of VST, set by their capacitances, until VST passes about 0.9 V. ZEN now stays below a quarter of VST throughout (transfer bench at tt, schematic). With `.options method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-14 gmin=1e-15` the transfer bench at tt now stops at 0.12 us, with VST at 0.7 V, where the source node S5 of odeph_peak's output stage leaves the supply range (3.4 V) during the Newton iterations.
