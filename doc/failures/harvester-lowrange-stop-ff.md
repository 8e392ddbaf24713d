# Low-range harvest stopped at fast, 1.2 V

`make lowrange` (the harvest bench at ff, 3.3 V, 70 C, 1.2 V and RANGE low, schematic) stopped with "timestep too small" at 7.52 ms, node lin, 4.5 ms after the 10 Hz source started. PA was at 24 mV and rising, ZEN had not risen and the storage current was a steady 51 nA, so no transfer or switch edge was under way. The run drew 49 CPU-seconds before it stopped. This is the first recorded attempt, and the cause is not found yet. The stop follows the pattern of the other whole-harvester stops, a slow node that the step crawls over (see the note on the capture bench's NaN at a slow snap), but the node was not traced.

In the second attempt the harvest deck took trtol=1 (`make lowrange` now passes it). The run then made one transfer of each polarity, at 53.9 and 103.9 ms with 99.88 % capture, and stopped at 153.8 ms, at the third closure, again on a NaN iterate (see the note on stops that no shorter step recovers).
