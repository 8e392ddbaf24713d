# VMID needed 14 ms to charge at ss

With VMID fed by I_REF/2 alone, benches/peakdet.sp at ss, high range and 0.35 V found ATT and V_D at 0.21 V after the 3 ms reset, because 0.85 nA needs about 14 ms to lift 11 pF by 1.1 V. The follower tail had no headroom, PK never fell and capture_pct had no value. A 10 I_REF pull-up now feeds VMID through an NMOS switch while RST is high, so the reset after power-up charges it in about 0.7 ms and a transfer reset of 0.5 us moves it by about a millivolt.
