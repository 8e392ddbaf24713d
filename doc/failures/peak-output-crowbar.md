# PK output stage sat mid-rail on every edge

In the whole-harvester transfer bench at tt, PK stays between the rails for about 1.25 us each time the comparator re-arms, and its falling edge at the peak takes 0.35 us. The last inverter of odeph_peak is driven by a stage starved to 4 I_REF, so its input crosses the threshold slowly and the inverter conducts about 170 uA for the whole edge, some 87 pC or 0.26 nJ a half cycle (about 52 nW at 100 Hz). The same slow edges are where ngspice stops with "timestep too small" unless trtol is lowered to 2. A feedback pair around the last inverter, tried in a scratch copy, only acts once PK has moved by a threshold and did not help. An output stage that switched PK sharply from a nanoamp input was then still to be designed.

The output stage has since been rebuilt as a taper of starved stages biased from local diodes, with Z held a diode below VST while armed and the hysteresis switched by the first stage. With the sequencer's input as load, benches/pkedge.sp at 0.35 V on the high range (schematic) now gives edges of 10.5 to 14.7 ns from 10 to 90 %, at most 3.3 pJ an edge beyond the steady currents, and at most 1.4 nA of extra current while armed, at tt, ss and ff. Those figures are rows of their own. The whole-harvester decks still carry trtol=2, and whether they still need it was not checked here.
