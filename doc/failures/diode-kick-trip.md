# Output diode turn-on kick raised the trip

The first kick capacitor lifted the bias shared by both sinks, so the trip current also rose for the first tens of nanoseconds and the main segment turned off at 4.3 mA of a 4.9 mA peak at tt and 0.35 V (`signoff sim signoff/odeph.toml diode --corner tt --schematic --at amp=0.35`, schematic). The kick now drives only the output sink (Msink2) behind a 30 kohm resistor. While it decays it can only hold the pass device on, and its 15 ns decay is over long before the last decision.
