# Whole-harvester decks simulated twice

The first transfer runs at tt took twice as long as their timestep count suggested. In batch mode ngspice runs the `.control` block before the netlist's own `.tran`, so a deck with `run` in its control block and a `.tran` line simulates twice. The decks that post-process their waveforms now end the control block with `quit` after `wrdata`, which leaves one run, and the block benches that use `run` do the same (transfer bench at tt, made while the blocks were joined).
