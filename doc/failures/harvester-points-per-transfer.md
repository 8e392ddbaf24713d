# Whole-harvester transfer at about 7,400 time points

The transfer bench at tt (`signoff sim make/long.toml transfer --corner tt --schematic --at amp=0.7 --at hi=1 --at vdd=3.0`, schematic) spent 14,802 accepted time points from the source start at 3 ms to its end, 7,401 a transfer, and about 4.2 minutes a run. A transfer's own events take most of them: the SB-to-SA handover with ZEN rising (about 800), ZC falling with SN's turn-off, LX flying up into the body diode and the diode's turn-on (about 1,500), the main segment's turn-off (about 600), the tail's turn-off with LX's overshoot, LX falling and SN closing (about 1,200), and the end step with GB opening (about 600). The rest falls on PK's edges and on the below-ground phase swap at 3.7 ms.

The edges themselves turned out to matter little. With GA, GB and SN driven 4 to 8 times more weakly, and even with 20 pF added on GB's gate in benches/energize.sp, each switching event still cost 200 to 300 points, about 5 ps a step through a smooth 2 ns ramp. The step is set by the solver tolerances. The local truncation test of ngspice allows reltol times the larger of a capacitor's charge and chgtol, so with reltol 1e-4 and chgtol 1e-16 every charge that passes through zero in a switching gate is held to 1e-20 C. In benches/energize.sp with the whole-harvester options, chgtol 1e-16 alone doubles the points of the default, trtol 2 adds half again, and reltol 1e-3 instead of 1e-4 divides them by 2.3, while more Newton iterations change nothing.

Looser options do not carry the whole harvester through its start. At tt the transfer bench stops with "timestep too small" at 34 us with reltol 5e-4, at 1.07 ms (the POR release) with reltol 1e-3 or with the default chgtol, and at 1.69 ms with reltol 3e-4 and chgtol 1e-15. reltol 3e-4 with the other options kept runs at tt in 5,322 points a transfer (eff_pct 57.90 against 57.99 at 1e-4) and at ss, but stops at 8.16 ms at ff, so the deck keeps reltol 1e-4.

We kept the changes that cost no function. The diode's comparator is held after the tail's turn-off (see the note on the diode comparator after the tail turns off), GA and GB close in a few nanoseconds, SN closes over a few nanoseconds, and the main segment turns off over a few nanoseconds while the tail takes the current. The same run then gives 7,126 points a transfer, eff_pct 58.01 and residual_pct 1.96 in 4.6 minutes. Halving the SA and SB pull-ups was tried and dropped, because it doubled the time that LIN spends under -50 mV at the handover (0.79 to 1.43 ns at tt) for no fewer points.
