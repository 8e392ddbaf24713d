# Short timers without their clear devices

To cut devices and the edges at the energize start, we took the clear devices off the blanking timer and the end timer, so that each settled through its resistor alone. Both timers' steps last many time constants, so the sequence was unchanged, and the sequence testbench gave seq_ok = 1 at tt, ss and ff (`signoff sim signoff/odeph.toml sequence --corner tt,ss,ff --schematic -j 2`, schematic).

The time points went up instead, 8,984 at tt against 8,836 with the clears, and the wait-step current read 600 ns after the abort was 98 nA at tt, 520 nA at ss and 324 nA at ff. After the abort the blanking timer recharged through its resistor for about 1 us with its long-channel reader passing slowly through mid-rail. Both clears are back.

The 145-device cell was not kept (see "A leaner sequencer reached 145 devices, not 110").
