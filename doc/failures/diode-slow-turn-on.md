# Output diode turned on 23 ns late

With the comparator's sinks biased only through the mirror from the LX-powered reference, the sink bias rose with a time constant of about 20 ns after the LX edge, and the pass device turned on 22.8 ns after LX reached VST at tt and 0.35 V (`signoff sim signoff/odeph.toml diode --corner tt --schematic --at amp=0.35`, schematic). A capacitor from LX onto the output sink's gate now lifts it with the edge, and a bypass across the replica lets tap follow LX until the first turn-on, which brings the turn-on to 3.1 ns at tt and 3.6 ns at ss.
