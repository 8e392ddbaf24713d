# Diode testbench bound to a 0.1 ns step

The diode testbench's 0.1 ns print step also capped ngspice's time step, so a run at ss took 16,454 time points and about 35 s, most of them on the idle ramp. A 5 ns maximum step lets the ramp pass in a few points, changes the turn-off current by less than 0.01 mA, and brings a run to about 7 s (`signoff sim signoff/odeph.toml diode --corner ss --schematic --at amp=0.35`, schematic).
