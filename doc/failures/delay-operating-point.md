# Follower loop-gain bench solved the off state

The first run of benches/delay.sp at tt found no unity-gain frequency. The operating point failed, fell back to a transient operating point and settled with the reference off (VBN at 0.12 V, ATT near ground), because the default gmin of 1e-12 S is comparable with the nanoamp branches. The deck then set gmin to 1e-15 S, hinted the running state, held VD 20 mV above VDN so the comparator rests off its metastable point, and printed nothing unless VBN, VD and ATT showed the running state. That converged at tt and ff on both ranges, but not at ss.

The hints were later replaced by ngspice's transient operating point (optran), which reached the running state at ss on the low range only. On the high range at ss the whole-block deck stopped with "Transient op failed, timestep too small" and NaN on the reference's nodes, and the block deck reached its figures only through the transient. Newton, gmin stepping and source stepping all failed there, because the idle VMID boost stack (VBS, VBM and VBG) and the pseudo-resistor's inner nodes carry only femtoamperes at 0 C, which is below what gmin can hold.

Both delay decks now set rshunt=1e14, which puts 10 fS from every node to ground, and no longer call optran, so an operating point that Newton cannot find is an error. Newton converges directly at ss and ff and after dynamic gmin stepping at tt, on both ranges and in both decks. At ss on the high range the block deck gives 88.21 deg with rshunt against 88.23 deg from the transient operating point without it.
