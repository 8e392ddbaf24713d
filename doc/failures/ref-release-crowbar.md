# Slow edges inside the reference

In the first landed odeph_ref the release node N1 fell through the Schmitt trigger's input range in about 20 us, because the first inverter's pull-down is limited to 2 I_REF and DL was still only a subthreshold VSG below VST. The Schmitt trigger's front devices then drew up to 14.6 uA, and the cell took 147 pC above its static current around the release (odeph_ref alone with the refstart loads, storage stepped to 3.0 V in 0.5 us, tt, ngspice defaults with method=gear, schematic). X also crossed the start-up inverter slowly at the end of the kick, and the powerup bench with the same tolerances stopped there at ff, 9.14 us. X is now snapped to VST by a PMOS on XB, DL is latched to VST by a weak PMOS on N1, and a starved inverter K bypasses the pull-down limit once N1 is a VSG below VST. The same run now takes 1.2 pC above static at the release, N2 dips to no more than -80 mV, the powerup bench at ff runs past the kick to the POR release, and iref, iq, the POR trip and the release times of the refstart bench are unchanged at tt, ss and ff.
