# Quiescent bench stopped at the POR release

CI's run of the quiescent bench at tt on the high range, on the leaner output diode, stopped with "timestep too small" at 1.04 ms, with node lin named (`.ci/run` on a clean clone of ab1ebe8, schematic). The low range and every other whole-harvester bench ran through.

A copy of the deck with every node saved up to 1.0409 ms showed 20 us steps throughout, with the delay node of odeph_ref's POR (dl and ch) ramping at about 2 mV/us and n1 starting to move. The next step crossed the POR release inside one 20 us step, and that step gave the NaN iterate from which ngspice does not recover (see "Whole-harvester stops that no shorter step recovers"). The same release passed before with the old diode, because the step sequence fell differently, so the stop follows the step control rather than the diode.

The deck now runs with trtol 1, as the transfer bench does below 0.5 V. The copy of the failed deck then ran through with iq_na 14.586 (5,071 time points), and a 10 us maximum step instead gave 14.586 in 5,770 points. `signoff sim signoff/odeph.toml quiescent --corner tt --schematic -j 2` now gives 14.586 nA on the high range and 13.50 nA on the low range (schematic), the same as before the change.
