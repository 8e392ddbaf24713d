# Abort held mid-rail at fast with worst-case passives

At ff, 70 C and 3.3 V with worst-case resistors and capacitors, the sequence testbench's abort step (the third energize, with no ZC) never ended. ZEN was still high 11 us after the step began, where the blanking should end it after about 300 ns.

A copy of the deck that saved the timer nodes (`signoff sim make/crossings.toml sequence --corner ff_wcs --schematic`, run on to 24.5 us, schematic) showed the cause. blank_rc fell as designed to about 1.7 V, where its reader lifted blank_done to about 1.2 V. That started to pull the energize latch down, and energize fell to about 2.6 V. The timer's clearing PMOS had its gate on energize, so at 2.6 V (VST 3.3 V, a fast and hot PMOS) it was already conducting and charged blank_rc back up. The abort removed its own cause before the energize latch reached its inverter's threshold, and the loop settled with energize, blank_rc and blank_done all mid-rail. At the other corners the latch flips before the PMOS turns on, which is why only this crossing showed it.

The timer is now cleared from ZEN. ZEN is the NOR of reset and energize_b, so it falls only after the latch has flipped, and it is low in reset as energize was. The sequence testbench then gives seq_ok 1 and 3 phase changes at tt, ss, ff, ff_low, ff_wcs and ss_bcs, with the abort step at 336, 487, 212, 217, 410 and 253 ns. The other timers end in a latch two or more stages before their clearing node, so none of them has the same loop.
