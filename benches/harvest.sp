* ODEPH harvest: whole harvester, three vibration cycles
.param vdd=3.0 amp=0.7 hi=1
.param twopi=6.283185307179586 freq={10 + 90*hi} cpz=20n settle=3m
.param ipk={amp*twopi*freq*cpz/2}
.param tstop={settle + 3.15/freq}
* make lowrange passes trtol=1, because with 2 the low-range run at ff stopped before its first transfer
.param trtol=2
.options method=gear reltol=1e-4 maxord=2 chgtol=1e-16 gmin=1e-15 abstol=1e-14 trtol={trtol} klu
.include spice/odeph.spice
.include benches/parts.spice
Vrange rangesel 0 {hi}

* piezo, held at zero while the harvester settles
Cpz pa pb {cpz}
Ipz pb pz sin(0 {ipk} {freq} {settle} 0 0)
Vsrc pz pa 0

* storage, brought up fast so that POR starts the harvester from rest
Vst vst 0 pwl(0 0 0.5u {vdd})

.save v(pa) v(pb) i(vsrc) v(vst) i(vst) v(xdut.zen)
.tran {1m/freq} {tstop} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(pa) v(pb) i(vsrc) v(vst) i(vst) v(xdut.zen)
quit
.endc
.end
