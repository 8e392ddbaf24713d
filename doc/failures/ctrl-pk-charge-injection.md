# PK's long device pulled a stack node below ground

In the capture bench at ss (sample 2, schematic) the node between the armed latch's PK device and its wait-step device reached -0.43 V when PK fell during the reset. PK enters through a 0.5u/16u NMOS, whose channel charge went into a node that nothing drove while the wait-step device was off. The PK device now sits next to the latch output, which the pull-up holds high whenever the wait-step device is off, so its channel charge lands on driven nodes. Smaller excursions of -0.1 to -0.2 V remain on other stack nodes of the sequencer during the storage step, where the supply couples into every floating node.
