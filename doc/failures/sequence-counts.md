# Edge counts in the sequence testbench

The first complete run at tt counted five RST pulses where four were expected, because counting started at the POR falling crossing while RST was still high. Counting now starts 100 ns after POR has fallen. The first run at ss then gave seq_ok = 0 with every figure in range, since the counts are sums of floating-point samples and compared with `eq`, so they are now compared within 0.5 of the expected integer.
