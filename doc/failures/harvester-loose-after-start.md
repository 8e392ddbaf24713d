# Whole harvester stopped when the tolerances were loosened after its start

Since the tight options are needed to carry the harvester through its power-on reset, we tried tight options up to 2.9 ms and looser ones from there on, in a copy of benches/transfer.sp: `stop when` a clock node passes 2.9 ms, then `option`, `delete all` and `resume` in the control block. With reltol 1e-3, abstol 1e-12 and chgtol 1e-14 from 2.9 ms on, the run stopped with "timestep too small" at 3.53 ms at tt (in the output PMOS's substrate pnp), 3.72 ms at ss (node lin) and 3.53 ms at ff (an npn13G2 of odeph_ref), all at 0.7 V and 3.0 V. With reltol 3e-4, abstol 1e-13 and chgtol 1e-15 it stopped at 3.50 ms at tt. Each stop falls in the first half cycle, where the below-ground sense swaps the phase that the power-on reset left (see the design review, DR-9), with PA or PB a junction drop below ground and the clamps moving.

We kept the deck's options for the whole run. Solving with KLU instead of Sparse gave the same figures at tt (eff_pct 82.186, residual_pct 1.9536) in 255 s instead of 289 s, so the whole-harvester decks now use it.
