# Follower loop-gain bench solved the off state

The first run of benches/delay.sp at tt found no unity-gain frequency. The operating point failed, fell back to a transient operating point and settled with the reference off (VBN at 0.12 V, ATT near ground), because the default gmin of 1e-12 S is comparable with the nanoamp branches. The deck now sets gmin to 1e-15 S, hints the running state, holds VD 20 mV above VDN so the comparator rests off its metastable point, and prints nothing unless VBN, VD and ATT show the running state. That converges at tt and ff on both ranges. At ss the operating point still fails and the deck prints no pm_deg there.
