# ZEN rose while the storage stepped up

With every latch held by POR, the transfer bench at tt still counted one early energize, a ZEN pulse at 0.13 to 0.16 us that crossed VST/2 while the storage stepped through 0.8 V (schematic, the deck's own tolerances). Below about 0.9 V the reference's POR reaches only a quarter to a half of VST, and during the 0.5 us step no gate has the current to follow the supply, so each node sits where its capacitances put it. ZEN came from an inverter whose input was dragged low, so it followed VST. The sequencer now reads POR through a low-threshold inverter (2u/0.45u NMOS against a 0.45u/4u PMOS) into an internal reset, and ZEN is a NOR of energize_b and that reset. In the same run ZEN stays below a quarter of VST, and the bench counts no early energize at tt, ss or ff.
