# POR released before the bias had settled

In the whole-harvester transfer bench at tt (schematic, the deck's own tolerances) the reference released POR at 1.076 ms with VBN still at 0.476 V of its final 0.496 V. The follower's boost in odeph_peak runs from VBN, so VD had only reached 0.29 V against 1.09 V on ATT when the reset ended. PK then rose at 1.376 ms and fell at 1.437 ms with no vibration, the sequencer made a complete empty transfer and toggled the phase, and the run spent about 5,900 time points between 1.435 and 1.45 ms. At ss the capture bench (sample 1) released POR at 1.27 ms with VBN at 0.494 V of 0.566 V and VD at 3 mV, PK rose at 2.2 ms, and the run stopped at 2.33 ms while the output stage of odeph_peak settled (the message names the reference's npn13G2). VBN is slow because the quarter branch charges the gates of odeph_peak and odeph_switch with I_REF/4.

While POR is asserted, a second branch now adds 2 I_REF into VBN through a 2u/10u diode of the same current density as MNB, so VBN lands where MNB alone puts it and both branch switches open at the release. In the same capture run VBN is within 1 % of its final value by 0.2 ms, VD meets ATT by 0.6 ms, POR releases at 1.16 ms and no energize comes before the source starts. The POR release in the refstart bench moves from 0.61 to 0.75 ms at tt and from 1.09 to 1.25 ms at ss, because the supply trip no longer reads "above" while VBN is low, and from 0.02 to 0.15 ms at ff.
