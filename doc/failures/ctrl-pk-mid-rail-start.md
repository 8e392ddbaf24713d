# Energize started while PK rested mid-rail

In the first run of the new sequence testbench at tt, ZEN rose 22 ns into the microsecond that PK rests at VST/2 on its rising edge, because the armed latch and the energize latch both switched near mid-rail, so a PK halfway up both armed and started (schematic). PK now enters through one long device in each latch, a weak NMOS that arms and a weak PMOS that starts, which puts the arming trip at 0.68 to 0.76 VST and the start trip at 0.18 to 0.28 VST over ss, tt and ff (slow PK ramp on the schematic). The sequence testbench now arms at mid-rail, starts 17 to 19 ns after PK falls through VST/3, and draws 1.1 uA at tt while PK rests at VST/2.
