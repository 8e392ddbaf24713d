# SN dipped at the end step

SN's command fell to 2.71 V at the end step of the phase A transfer in the sequence testbench at tt (`signoff sim signoff/odeph.toml sequence --corner tt --schematic`, sn_end_min_v, schematic). SN was a NAND of deenergize and empty_b, and the empty latch was cleared by deenergize_b. At the end step empty fell and empty_b rose one stage after deenergize_b, while deenergize, an inverter loaded by the empty timeout resistor and five gates, was still falling, so both inputs of the NAND were high for a moment.

The empty step no longer has a latch, because SN holds LX at ground once it closes. SN now reads the empty condition itself (lx_seen_b, LX and the empty timeout) together with end_b, which is low from the moment the end step starts until after deenergize has fallen and lx_seen has cleared. The end timer is cleared by deenergize_b. The same run gives sn_end_min_v = 2.99 V, and the sequence testbench now fails seq_ok when SN falls below 0.95 VST in that window (the old cell gives seq_ok = 0 in the same testbench).
