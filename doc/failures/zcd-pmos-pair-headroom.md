# ZCD with a PMOS input pair decided 170 to 250 ns late

The first odeph_zcd used a PMOS pair with an NMOS mirror load, and in a ramp test at tt (LIN swept through LX = 10 mV at 0.25 and 0.5 mV/ns) ZC fell 247 ns and 172 ns after the crossing. With both inputs near ground the tail sat at 0.93 V while the thick-oxide load diode needed 0.9 V at 4.5 uA, so the pair ran in triode with almost no gain. We replaced it with common-gate NMOS inputs whose sources sit on LIN and LX and a PMOS mirror load, which decides 18 to 27 ns after the crossing in the same test (LX from 0 to 30 mV) and about 21 ns in benches/energize.sp at tt.
