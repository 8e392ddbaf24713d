# Output diode decision at mid-rail

Before the first decision, cmp ramps for tens of nanoseconds, and a plain inverter held `on` near mid-rail long enough to arm and release the tail latch together, so both segments turned off at 2.8 mA at tt and 0.35 V. A Schmitt trigger gave one clean edge, but its rising trip near 1.7 V put the last decision after the current zero (-0.06 mA at tt, -0.13 mA at ss). Only the falling trip is moved now and the rising trip sits near 1 V, which gives 0.29 mA at tt and 0.16 mA at ss (`signoff sim signoff/odeph.toml diode --corner tt|ss --schematic --at amp=0.35`, schematic).
