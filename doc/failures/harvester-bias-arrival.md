# Sequencer moved while POR was asserted

In the whole-harvester power-up VBN takes about 0.6 ms to settle, because the quarter branch charges the gate load of odeph_peak and odeph_switch with I_REF/4, and until then the below-ground senses leave BGA and BGB between 0.6 and 0.8 V at the sequencer's inputs. In the powerup bench at tt (schematic, tight tolerances) the sequencer's GA output fell from 3 V to 0 at 0.437 ms with the first landed reference, while POR was still asserted, as VBN passed 0.40 V, and odeph_switch's GA driver chain snapped, which cost about 490 time points (440 at 0.49 ms with the new one). With reltol=1e-3 and the other tolerances tight the run stopped there at 0.4355 ms, and with the default tolerances the new reference's run at ss stopped at 3.25 us, where PK fell and the sequencer reacted with BGA and BGB still mid-rail. The supply trip in odeph_ref also reads "above" while VBN is low, because MZS then pulls Z down too weakly. On the 1 ms ramp at ff it read VST above its trip at 1.24 V, and POR still released only at 3.3 V because the release delay outlasts the bias settling. The same happened in the capture bench at ss (sample 1), where BGA and BGB sat at 1.18 and 1.27 V from 34 us to about 1 ms, and the phase latch followed them because POR held only its other half.

The sequencer now reads the below-ground flags only in the wait step out of reset, through a signal that is the NOR of ZEN, de-energize and POR, and POR sets the SA and SB latch and the energize latch directly. Every latch loop is broken while POR is asserted, by POR or by a latch that POR already holds. In the same capture run GA stays low and phase A holds until the release. The VBN boost of odeph_ref (see "POR released before the bias had settled") also brings BGA and BGB to ground by 0.3 ms at ss.
