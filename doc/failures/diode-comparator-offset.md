# Output diode comparator offset too large

With a 10u/1u sense pair and a 5u/1u mirror, eight fixed mismatch seeds of the diode testbench at tt and 0.35 V spread the current at turn-off with a standard deviation of 1.1 mA, and one seed turned off 0.07 mA after the zero crossing. Four times the gate area at L = 2 um halved the spread but slowed the turn-on to 6.6 ns at ss, and doubling the bias current (rhigh 12 um to 6 um) only brought it back to 4.9 ns. The final comparator keeps the doubled bias and uses a 40u/1u pair with a 10u/1u mirror, which gives 0.6 mA at tt and 0.4 mA at ss over the same seeds with a turn-on of 3.4 ns at ss.
