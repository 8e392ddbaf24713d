# Whole-harvester stops that no shorter step recovers

Every "timestep too small" stop of the whole-harvester and capture benches ends the same way. One Newton iteration gives NaN, and every retry down to the minimum step gives NaN again at the same node (`set ngdebug` in a copy of the transfer deck printed "node lin is nan" for each retry). The node and the device in the message change with the tolerances, so they are not the cause.

The ngspice source explains why no retry recovers. After a time step fails to converge, the transient loop cuts the step by eight and solves again in predictor mode. The built-in devices (the npn13G2 VBIC, the substrate pnp, the junction diodes) then start from their stored states, but the OSDI devices (every sg13_hv MOSFET and every rhigh) evaluate at the vector of the last iteration, which still holds the failed, NaN solution. One NaN iterate anywhere in a run therefore ends it. We read this in the transient loop and the OSDI load routine of the ngspice sources (ngspice 45 here, unchanged in the sources that prepare ngspice 47).

A NaN iterate is most likely where a regenerative node snaps inside a long step or a latch passes its balance point, because the Jacobian is then close to singular. Such events are in every transfer and in the power-on reset, so each change of tolerance only moves the stop. These were tried on the transfer bench (schematic, runs from the source start to the end of the first transfer unless noted).

| Options, beside the deck's own | Result |
|---|---|
| deck's own (gear, reltol 1e-4, chgtol 1e-16, abstol 1e-14, trtol 2) | 5,366 points a transfer at tt |
| method trap | 3,844 points at tt (whole deck at tt and ss: 4,994 and 5,157 points a transfer, eff_pct 82.225 and 82.651); stops at ff in the second transfer (15.16 ms) and at ss and 0.35 V at 15.50 ms |
| method trap with xmu 0.3 | stops at ff at 0.58 ms |
| reltol 3e-4 | 3,712 points at tt (an earlier whole run stopped at ff at 8.16 ms) |
| chgtol 1e-15, abstol 1e-12, abstol and gmin 1e-12, trap with reltol 3e-4, chgtol 1e-15 or trtol 7 | stop at 35 us to 1.07 ms (reference start-up, POR release) |
| reltol 3e-4 with chgtol 1e-15 | stops at 5.55 ms |
| trtol 7 | stops at 10.35 ms, where the first transfer starts |
| vntol 1e-5, bypass, no substrate pnp | the same points within 0.5 % |
| rshunt 1e9, with or without the substrate pnp (on the trap and reltol 3e-4 copy) | stops at 0.19 ms instead of 35 us |
| trtol 1 | more points (8,338 a transfer at ss and 0.35 V), and the runs that stopped with trtol 2 run through (see below) |

Only a shorter step across the events helps, and it helped where we tried it. With trtol 1 instead of 2, the transfer run at ss and 0.35 V, which stopped in its first transfer, ran through both transfers (residual_pct 1.54, eff_pct 74.50), the range-change run, which had stopped at 23.9 ms with the default trtol, ran through all eight transfers, and the low-range harvest at ff reached its third closure (153.8 ms) instead of stopping at 7.5 ms. trtol 1 costs about a quarter more points (8,300 to 8,800 a transfer at 0.35 V against about 6,900 at 0.7 V with 2), so the transfer deck takes it only below 0.5 V, where the stop was, and keeps 2 at 0.7 and 1.2 V, which run through. The range-change deck uses trtol 1, `make lowrange` passes it to the harvest deck, and the harvest deck keeps 2 for its CI runs, which run through. The stops that remain are listed in signoff/pending as a simulator limitation.
