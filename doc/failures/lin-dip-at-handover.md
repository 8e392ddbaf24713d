# LIN pulled below ground at every handover

LIN dipped to -297 mV for about 20 ns each time SB handed over to SA. SB's 64u pull-down took its gate from 3 V to 0.08 V in 0.5 ns while LIN floated in the break interval, with only about 1.35 pF on it (from the 73 ns ring it makes with the inductor), so most of the 1.7 mm switch's channel and overlap charge landed on LIN and the drain junctions clamped it (energize bench at tt, schematic). SA and SB now fall through a 2u pull-down until their gate is under threshold and are then snapped to ground, the other switch waits for that at its own gate so that its rising gate cancels most of what is left, and 3 pF of cmim on LIN takes the rest: the same bench gives a minimum of -67 mV, at most 1.4 ns under -50 mV and a 1.3 to 2.9 ns break at tt, ss and ff.
