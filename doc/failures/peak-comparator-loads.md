# Comparator loads traded offset against a late trip

With 2u/8u PMOS loads and an I_REF tail, 15 mismatch seeds of benches/peakdet.sp at ss on the high range at 0.35 V spread the trip from 4.4 mV early to 8.3 mV late, and capture fell to 90.1 %. Loads of 4u/16u cut the spread to about 1.2 mV but made the trip 6 mV late, because the off-side load node must slew down from VST on the small difference current before the latch regenerates. The comparator now keeps the 4u/16u loads, adds 4 I_REF to its tail while armed, and has a V_D input 12 % wider so the falling trip sits about 4 mV early. In the same 15 seeds capture then lies between 92.4 % and 97.1 %.
