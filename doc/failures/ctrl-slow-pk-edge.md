# Slow PK edge started a transfer when the detector armed

In the first whole-harvester transfer run at tt, energize started at 4.46 ms with only 0.14 V on the piezo, 3.5 ms before the peak. PK rises through the sequencer's threshold in about 200 ns, because odeph_peak drives its last inverter from a nanoamp stage, and the falling-edge detector (PK against three delayed inverters into a NOR) gave a pulse on that slow rising edge. PK now enters odeph_ctrl through a Schmitt trigger and an inverter, so the detector only sees clean edges, and the next run armed at 4.46 ms without a transfer (transfer bench at tt, before and after the change).
