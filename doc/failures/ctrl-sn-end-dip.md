# SN dipped at the end step

SN's command fell to 2.71 V at the end step of the phase A transfer in the sequence testbench at tt (`signoff sim signoff/odeph.toml sequence --corner tt --schematic`, sn_end_min_v, schematic), and to 2.32 V at the first end step of the transfer bench at tt (the deck of `signoff sim make/long.toml transfer --corner tt --schematic --at amp=0.7 --at hi=1 --at vdd=3.0` with a measure of v(xdut.sn) added, schematic). SN was a NAND of deenergize and empty_b, and the empty latch is cleared by deenergize_b. At the end step empty fell and empty_b rose one stage after deenergize_b, while deenergize, an inverter loaded by the empty timeout resistor and five gates, was still falling, so both inputs of the NAND were high for a moment.

We first dropped the empty latch and let SN read the empty condition (lx_seen_b, LX and the empty timeout) together with end_b. That removed the dip (2.99 V in both runs), but in the timeout testbench at tt (`signoff sim signoff/odeph.toml timeout --corner tt --schematic`, its deck with a 10 to 90 % rise measure on SN added, schematic) SN then rose in 27 ns instead of 0.66 ns, because it followed the empty timeout's long-channel reader without the latch to sharpen it.

The latch is back, and SN is now the OR of deenergize_b and empty, a NOR and an inverter. Empty only falls after deenergize_b has risen, so that pair cannot race. The sequence testbench gives sn_end_min_v = 3.00 V and ZC-to-SN 1.27 ns (1.74 ns before), the transfer bench 3.00 V at the first end step, and the timeout testbench an SN rise of 0.56 ns. The sequence testbench now fails seq_ok when SN falls below 0.95 VST in that window, which the old cell does (seq_ok = 0).
