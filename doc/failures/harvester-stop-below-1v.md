# Whole harvester stopped while the storage was below 1 V

With ngspice's default tolerances plus method=gear and gmin=1e-15, the whole-harvester power-up stops with "timestep too small" while VST is still between 0.4 and 0.8 V. With the storage ramped over 1 ms (the powerup bench with that .options line and a 1 ms ramp, schematic) it stops at 0.123 ms at tt and 0.191 ms at ss, with the same time and iteration count for the first landed and the new odeph_ref, and with the 0.5 us step the first landed cell stopped at 0.162 us at ss. At those moments the sequencer's latches (zc_seen, lx_seen, idle, empty_b), the ZCD output and the SN driver in odeph_switch are resolving at a supply below the devices' thresholds. The sequencer alone, with POR tied to VST through 100 kohm, stops at 75 ns of the 0.5 us step, and without the sequencer the 1 ms ramp at ss stops where the output diode's latches resolve at 0.65 V. Not fixed; the other whole-harvester decks keep their tight tolerances.
