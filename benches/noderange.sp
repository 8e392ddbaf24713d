* ODEPH node range: extremes of the pads and the inductor ends around transfers
.param vdd=3.0 amp=1.2 hi=1
.param twopi=6.283185307179586 freq={10 + 90*hi} cpz=20n settle=3m
.param ipk={amp*twopi*freq*cpz/2}
.param tstop={settle + 1.15/freq}
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16 gmin=1e-15 abstol=1e-14 trtol=2 klu
.include spice/odeph.spice
.include benches/parts.spice
Vrange rangesel 0 {hi}

* piezo
Cpz pa pb {cpz}
Ipz pb pz sin(0 {ipk} {freq} {settle} 0 0)
Vsrc pz pa 0

* storage
Vst vst 0 pwl(0 0 0.5u {vdd})

.save v(pa) v(pb) i(vsrc) v(lin) v(lx) v(vst)
.tran {1m/freq} {tstop} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(pa) v(pb) i(vsrc) v(lin) v(lx) v(vst)
quit
.endc
.end
