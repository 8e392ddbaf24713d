# PK pulsed once after the power-on reset

With the piezo at rest, PK rose and fell once within about 0.1 ms of the power-on reset's release, which in the whole harvester started a transfer at power-up. benches/pkrest.sp (odeph_peak with odeph_ref, RST driven from POR as the sequencer drives it, schematic) counted 2 PK edges at tt and 3 at ss on the high range, and none at ff.

There were three causes, all from bias that was still settling when the reset ended. At tt, VD met ATT only about 60 us before the release, so the comparator's mirror gate KB was still slewing down from VST, and the comparator briefly decided that ATT was above VD. With Z held low, the output chain still pulsed, because its PMOS bias BPO (I_REF/8 into 0.3 pF) had not settled and the stages behind N2 drifted through mid-rail. At ss, VBN arrives so late that VD was still 0.7 V below ATT at the release, and the follower lost its boost tail there, so the comparator armed for several milliseconds.

The long reset now has a hold of its own. RSTD stays high until a 150 fF capacitor has been charged from BPO at about I_REF/4, so the hold ends about 0.6 ms after RSTL at tt, and never before the output-stage bias exists. RSTD keeps Z low and the follower's boost tail on, and N3 is held high through the same interval so that the chain rests disarmed. The VMID boost still ends with RSTL. The same bench now counts no PK edge at tt, ss and ff on both ranges.

The whole harvester was checked with copies of benches/quiescent.sp that also save PK and ZEN (storage stepped to its supply, no vibration, 30 ms, high range, schematic). With the previous odeph_peak, PK rose at 1.38 ms and 1.68 ms at tt and fell at 1.44 ms and 5.47 ms, and each fall started an energize. With the hold, neither PK nor ZEN moves after the release at tt, ss or ff. The quiescent current at tt is 14.6 nA with either cell.
