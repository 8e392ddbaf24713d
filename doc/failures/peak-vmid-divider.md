# Six-PMOS divider left VMID at 0.64 V at ss

At ss (2.5 V, 0 C) each device of the six-PMOS VST/2 divider sees 0.42 V and carries well under a picoampere, so VMID could not move the 11 pF of ATT, V_D and its own capacitor during the 3 ms reset of benches/peakdet.sp and sat at 0.64 V. The same divider carries several nanoamps at ff. VMID is now two stacked diode-connected NMOS fed with I_REF/2 from VBP, which sits at 1.10 V at tt and 1.25 V at ss.
