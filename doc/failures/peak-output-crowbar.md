# PK output stage sits mid-rail on every edge (open)

In the whole-harvester transfer bench at tt, PK stays between the rails for about 1.25 us each time the comparator re-arms, and its falling edge at the peak takes 0.35 us. The last inverter of odeph_peak is driven by a stage starved to 4 I_REF, so its input crosses the threshold slowly and the inverter conducts about 170 uA for the whole edge, some 87 pC or 0.26 nJ a half cycle (about 52 nW at 100 Hz). The same slow edges are where ngspice stops with "timestep too small" unless trtol is lowered to 2. A feedback pair around the last inverter, tried in a scratch copy, only acts once PK has moved by a threshold and did not help. An output stage that switches PK sharply from a nanoamp input is still to be designed.
