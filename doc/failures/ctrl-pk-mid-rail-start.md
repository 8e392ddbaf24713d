# Energize started while PK rested mid-rail

In the first run of the new sequence testbench at tt, ZEN rose 22 ns into the microsecond that PK rests at VST/2 on its rising edge, because the armed latch and the energize latch both switched near mid-rail, so a PK halfway up both armed and started (schematic). PK now enters through one long device in each latch, a weak NMOS that arms above about 2/3 VST and a weak PMOS that starts below about 1/3 VST. The same testbench now arms at mid-rail, starts 17 ns after PK falls through VST/3 and draws 1.1 uA while PK rests at VST/2.
